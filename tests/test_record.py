import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "record.py"
spec = importlib.util.spec_from_file_location("record", SCRIPT)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def trim_line(where, **figures):
    return f"trim {where}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def supply_runs(low, high, codes=(6, 6)):
    """Runs at 1.62 and 1.98 V with f at vtune 0.5, 0.9 and 1.3 V in GHz."""
    lines = []
    for where, frequencies, band in (("tt vdd=1.62", low, codes[0]), ("tt vdd=1.98", high, codes[1])):
        figures = dict(zip(("f_vt0v5_ghz", "f_vt0v9_ghz", "f_vt1v3_ghz"), frequencies))
        lines.append(trim_line(where, band_code=band, amp_code=3, **figures))
    lines.append("row swing, met on the schematic: 0.76 V (at least 0.6, at most 1) at tt vdd=1.62")
    return record.printed_figures("\n".join(lines), "trim")


def crossing(band=6, amp=3, low=40.0, high=50.0, kvco=180.0, lock=0.8, kvco_lock=220.0, fm=-131.0):
    return dict(band_code=band, amp_code=amp, reach_low_mhz=low, reach_high_mhz=high, kvco_mhz_per_v=kvco,
                vtune_lock_v=lock, kvco_lock_mhz_per_v=kvco_lock, pn_varactor_fm_dbc=fm)


def crossing_runs(**crossings):
    return record.printed_figures("\n".join(trim_line(name, **figures) for name, figures in crossings.items()), "trim")


# supply pushing

def test_printed_figures_reads_signoff_lines_by_where():
    runs = supply_runs((2.3471, 2.38, 2.4797), (2.3418, 2.37, 2.4266))
    assert sorted(runs) == ["tt vdd=1.62", "tt vdd=1.98"]
    assert runs["tt vdd=1.98"]["f_vt1v3_ghz"] == "2.4266"


def test_pushing_known_answer():
    # -3.6 MHz over 0.36 V is -10 MHz/V; +18 MHz is +50 MHz/V
    found = record.pushing(supply_runs((2.4, 2.4, 2.4), (2.3964, 2.4, 2.418)))
    assert found == {0.5: pytest.approx(-10), 0.9: pytest.approx(0, abs=1e-9), 1.3: pytest.approx(50)}


@pytest.mark.parametrize("high, tune", [((2.38704, 2.4072, 2.4), 0.5), ((2.4, 2.4072, 2.38704), 1.3)])
def test_supply_summary_names_the_largest_magnitude_in_either_order(high, tune):
    # -36 MHz/V against +20 MHz/V: the negative one is the larger in magnitude
    lines, incomplete = record.supply_summary(supply_runs((2.4, 2.4, 2.4), high))
    assert not incomplete
    assert lines[-1] == f"largest in magnitude: -36.0 MHz/V at vtune {tune:g} V, met (at most 40 MHz/V in magnitude)"


def test_supply_summary_fails_on_a_missing_figure():
    runs = supply_runs((2.4, 2.4, 2.4), (2.39, 2.39, 2.39))
    del runs["tt vdd=1.98"]["f_vt0v9_ghz"]
    lines, incomplete = record.supply_summary(runs)
    assert incomplete and "no f_vt0v9_ghz" in lines[0]


def test_pushing_refuses_garbled_figures_and_missing_runs_and_unequal_codes():
    with pytest.raises(record.RecordError, match="not a number"):
        record.pushing(supply_runs((2.4, "2.4x", 2.4), (2.39, 2.39, 2.39)))
    with pytest.raises(record.RecordError, match="not a finite"):
        record.pushing(supply_runs((2.4, 2.4, "nan"), (2.39, 2.39, 2.39)))
    runs = supply_runs((2.4, 2.4, 2.4), (2.39, 2.39, 2.39))
    del runs["tt vdd=1.62"]
    with pytest.raises(record.RecordError, match="printed no figures"):
        record.pushing(runs)
    with pytest.raises(record.RecordError, match="band_code"):
        record.pushing(supply_runs((2.4, 2.4, 2.4), (2.39, 2.39, 2.39), codes=(6, 7)))


# crossings

def test_crossings_summary_picks_the_least_reach_and_kvco_range_in_either_order():
    first = crossing(low=12.5, high=60, kvco=260)
    second = crossing(low=30, high=20.25, kvco=139)
    for names in (("a", "b"), ("b", "a")):
        runs = crossing_runs(**{names[0]: first, names[1]: second})
        lines, incomplete = record.crossings_summary(runs, list(names))
        assert not incomplete
        assert f"least reach at 0.3 V: 12.5 MHz at {names[0]}, missed (at least 15 MHz)" in lines
        assert f"least reach at 1.5 V: 20.25 MHz at {names[1]}, met (at least 15 MHz)" in lines
        assert f"kvco_mhz_per_v: 139 at {names[1]} to 260 at {names[0]}, missed (140 to 250 MHz/V)" in lines


def test_crossings_summary_names_every_crossing_over_the_lock_point_budgets_in_either_order():
    first = crossing(kvco_lock=256.26, fm=-129.9)
    second = crossing(kvco_lock=248.2, fm=-127.5)
    for names in (("a", "b"), ("b", "a")):
        runs = crossing_runs(**{names[0]: first, names[1]: second})
        lines, _ = record.crossings_summary(runs, list(names))
        assert f"largest kvco_lock_mhz_per_v: 256.26 at {names[0]}, missed at {names[0]} (at most 250 MHz/V)" in lines
        assert f"largest pn_varactor_fm_dbc: -127.5 at {names[1]}, missed at {names[1]} (at most -128 dBc/Hz)" in lines
    runs = crossing_runs(a=crossing(kvco_lock=249.9, fm=-128.1))
    lines, _ = record.crossings_summary(runs, ["a"])
    assert "largest kvco_lock_mhz_per_v: 249.9 at a, met (at most 250 MHz/V)" in lines
    assert "largest pn_varactor_fm_dbc: -128.1 at a, met (at most -128 dBc/Hz)" in lines


def test_crossings_summary_shows_missing_and_garbled_runs():
    runs = crossing_runs(a=crossing(low=20), b=crossing(kvco="nan"), c=crossing(low=16))
    del runs["c"]["reach_high_mhz"]
    lines, incomplete = record.crossings_summary(runs, ["a", "b", "c", "d"])
    assert incomplete
    assert lines[0] == ("a: band_code=6 amp_code=3 reach_low_mhz=20 reach_high_mhz=50.0 kvco_mhz_per_v=180.0 "
                        "vtune_lock_v=0.8 kvco_lock_mhz_per_v=220.0 pn_varactor_fm_dbc=-131.0")
    assert lines[1] == "b: kvco_mhz_per_v=nan is not a finite number"
    assert lines[2] == "c: no reach_high_mhz"
    assert lines[3] == "d: no figures printed; its run above shows why"
    assert "3 of 4 crossings gave no usable figures and are left out below: b, c, d" in lines
    assert "least reach at 0.3 V: 20 MHz at a, met (at least 15 MHz)" in lines


def test_crossings_summary_without_any_figures_fails():
    lines, incomplete = record.crossings_summary({}, ["a"])
    assert incomplete and lines[-1] == "No crossing printed its figures."
