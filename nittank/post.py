"""Figures from the files that the benches write, printed as 'name = number' for sign-off."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, inductor, quadrature as quad, waves


class BenchError(RuntimeError):
    """A bench output is missing or unusable."""


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the simulation wrote no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns and some rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    return data


def tank_z_matrix(folder):
    """Z from two AC runs, each feeding 1 A into one port with the other open."""
    first = read_table(Path(folder) / "tank_port1.txt", 5)
    second = read_table(Path(folder) / "tank_port2.txt", 5)
    if first.shape != second.shape or not np.allclose(first[:, 0], second[:, 0]):
        raise BenchError("the two port runs have different frequency lists")
    z = np.empty((len(first), 2, 2), complex)
    z[:, 0, 0] = first[:, 1] + 1j * first[:, 2]
    z[:, 1, 0] = first[:, 3] + 1j * first[:, 4]
    z[:, 0, 1] = second[:, 1] + 1j * second[:, 2]
    z[:, 1, 1] = second[:, 3] + 1j * second[:, 4]
    return first[:, 0], z


def tank(folder):
    frequency, z = tank_z_matrix(folder)
    touchstone = inductor.write_touchstone(Path(folder) / "tank.s2p", frequency, z, "Nittank spiral model, ngspice AC")
    figures = inductor.extract(inductor.read_network(touchstone), 2.4e9)
    return {
        "l_diff_nh": figures.l_diff_h * 1e9,
        "q_diff": figures.q_diff,
        "srf_ghz": figures.srf_hz / 1e9,
        "l_single_nh": figures.l_single_h * 1e9,
        "q_single": figures.q_single,
    }


def transient(path, columns):
    data = read_table(path, columns)
    return data[:, 0], data[:, 1:]


def oscillator_figures(time, vdiff, isupply, start, stop):
    """Swing always; frequency only where the same window swings at least 0.3 V."""
    amplitude = waves.swing(time, vdiff, start, stop)
    figures = {"swing_pk_v": amplitude}
    if amplitude >= waves.MIN_SWING_V:
        figures["f_ghz"] = waves.frequency(time, vdiff, start, stop) / 1e9
        figures["idd_ma"] = -waves.mean_over_cycles(time, isupply, vdiff, start, stop) * 1e3
    return figures


def function(folder):
    """The oscillator's figures, and the divider's ratio and quadrature error in the circuit."""
    path = Path(folder) / "function.txt"
    time, values = transient(path, 5)
    vdiff, isupply, in_phase, quadrature = values.T
    figures = oscillator_figures(time, vdiff, isupply, 30e-9, 40e-9)
    if "f_ghz" in figures:
        found = quad.figures(time, vdiff, in_phase, quadrature, figures["f_ghz"] * 1e9, 30e-9, 40e-9)
        figures["lo_ratio"] = found["ratio"]
        figures["lo_phase_error_deg"] = abs(found["phase_error_deg"])
        figures["lo_imbalance_db"] = found["amplitude_imbalance_db"]
        figures["lo_swing_pk_v"] = min(found["swing_i_pk_v"], found["swing_q_pk_v"])
    return figures


def band(folder):
    figures = {}
    for code in (0, 15):
        time, values = transient(Path(folder) / f"band_code{code}.txt", 3)
        found = oscillator_figures(time, *values.T, 30e-9, 40e-9)
        if "f_ghz" in found:
            figures[f"f_code{code}_ghz"] = found.pop("f_ghz")
        figures.update({f"code{code}_{name}": value for name, value in found.items()})
    return figures


def bank(folder):
    table = read_table(Path(folder) / "bank.txt", 3)
    if len(table) != 16:
        raise BenchError(f"bank.txt holds {len(table)} codes, not 16")
    capacitance, quality = table[:, 1], table[:, 2]
    return {
        "min_step_lsb": codes.min_step_lsb(capacitance),
        "c_code0_pf": capacitance[0] * 1e12,
        "c_code15_pf": capacitance[15] * 1e12,
        "q_min": quality.min(),
    }


def dac(folder):
    table = read_table(Path(folder) / "dac.txt", 2)
    if len(table) != 8:
        raise BenchError(f"dac.txt holds {len(table)} codes, not 8")
    current = table[:, 1]
    return {
        "min_step_lsb": codes.min_step_lsb(current),
        "i_code0_ma": current[0] * 1e3,
        "i_code7_ma": current[7] * 1e3,
    }


def core_band(folder):
    time, values = transient(Path(folder) / "core_band.txt", 3)
    figures = oscillator_figures(time, *values.T, 30e-9, 40e-9)
    if "f_ghz" in figures:
        figures["f_code0_ghz"] = figures.pop("f_ghz")
    figures["tank_swing_pk_v"] = figures.pop("swing_pk_v")
    return figures


# the divider benches' two clocks, the ends of the input range, in the decks' order
DIVIDER_ENDS = (("low", 1.7e9), ("high", 3.2e9))


def quadrature(folder):
    """Both ends of the input range; the worst of each figure, and each end's own."""
    data = read_table(Path(folder) / "quadrature.txt", 17)
    time = data[:, 0]
    ends = []
    figures = {}
    for offset, (label, frequency) in enumerate(DIVIDER_ENDS):
        clock, in_phase, quadrature, current, *pins = data[:, 1 + 8 * offset:9 + 8 * offset].T
        end = quad.figures(time, clock, in_phase, quadrature, frequency, 8e-9, 12e-9)
        keep = time >= 8e-9
        end["idd_divider_ma"] = np.trapezoid(current[keep], time[keep]) / (time[-1] - 8e-9) * 1e3
        end["c_in_ff"] = max(quad.input_capacitance(time, voltage, pin, frequency, 8e-9, 12e-9)
                             for voltage, pin in (pins[:2], pins[2:])) * 1e15
        ends.append(end)
        figures.update({f"{name}_{label}": value for name, value in end.items()})
    noise = read_table(Path(folder) / "quadrature_noise.txt", 2)
    if len(noise) != 2:
        raise BenchError(f"quadrature_noise.txt holds {len(noise)} frequencies, not 2")
    for (label, _), end, density in zip(DIVIDER_ENDS, ends, noise[:, 1]):
        end["pn_divider_floor_dbc"] = quad.added_phase_noise(density, end["fundamental_i_v"])
        figures[f"pn_divider_floor_{label}_dbc"] = end["pn_divider_floor_dbc"]
    figures.update(quad.worst(ends))
    figures["pn_divider_floor_dbc"] = max(end["pn_divider_floor_dbc"] for end in ends)
    figures["idd_divider_ma"] = max(end["idd_divider_ma"] for end in ends)
    figures["c_in_ff"] = max(end["c_in_ff"] for end in ends)
    return figures


IMBALANCE_CURRENT = 1e-6


def lo_start(folder):
    """Start from lo_en at both ends; the later start, and the current and imbalance before it."""
    data = read_table(Path(folder) / "lo_start.txt", 7)
    time = data[:, 0]
    before = (time > 0.5e-9) & (time < 1.95e-9)
    figures = {}
    for offset, (label, frequency) in enumerate(DIVIDER_ENDS):
        in_phase, quadrature, current = data[:, 1 + 3 * offset:4 + 3 * offset].T
        start, final = waves.settling_time(time, in_phase, 2.05e-9, 8e-9, min_swing=0.2)
        ratio = frequency / waves.frequency(time, in_phase, time[-1] - 8e-9, time[-1])
        if abs(ratio - 2) > quad.RATIO_TOLERANCE:
            raise BenchError(f"at {frequency / 1e9:g} GHz the divider ends at 1/{ratio:.3f} of its input")
        figures[f"start_{label}_ns"] = start * 1e9
        figures[f"swing_{label}_pk_v"] = final
        figures[f"imbalance_{label}_mv"] = -np.mean(in_phase[before]) * 1e3
        # less the bench's 1 uA imbalance current, which flows through the divider's load
        drawn = np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0])
        figures[f"idd_off_{label}_ua"] = (drawn - IMBALANCE_CURRENT) * 1e6
    figures["start_ns"] = max(figures["start_low_ns"], figures["start_high_ns"])
    figures["idd_off_ua"] = max(figures["idd_off_low_ua"], figures["idd_off_high_ua"])
    return figures


BENCHES = {"tank": tank, "function": function, "band": band, "bank": bank, "dac": dac, "core_band": core_band,
           "quadrature": quadrature, "lo_start": lo_start}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    try:
        figures = BENCHES[options.bench](options.folder)
    except (BenchError, codes.CodeError, inductor.ExtractionError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
