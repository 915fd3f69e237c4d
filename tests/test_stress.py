import numpy as np
import pytest

from nittank import post, records


def nodes(**levels):
    return {name: np.asarray(values, float) for name, values in levels.items()}


def test_inverted_mos_is_judged_on_gate_to_channel_not_body():
    # a pair device: gate swings to 2.5 V over a 0.6 V source, body at ground
    wave = nodes(d=[1.2, 1.9, 1.3], g=[2.5, 1.4, 2.4], s=[0.6, 0.6, 0.6], b=[0, 0, 0])
    peak, kind = records.oxide_peak(wave, "d", "g", "s", "b")
    assert (peak, kind) == (pytest.approx(1.9), "vgs")


def test_gate_to_drain_wins_in_either_order():
    wave = nodes(d=[0.0, 0.1], g=[1.0, 2.1], s=[1.0, 1.2], b=[0, 0])
    assert records.oxide_peak(wave, "d", "g", "s", "b") == (pytest.approx(2.0), "vgd")
    assert records.oxide_peak(wave, "s", "g", "d", "b") == (pytest.approx(2.0), "vgs")


def test_varactor_is_judged_gate_to_well():
    wave = nodes(w=[0.3, 0.3], g=[2.3, 0.9])
    assert records.oxide_peak(wave, "w", "g", "w", "w") == (pytest.approx(2.0), "vgb")


def test_varactor_on_vss_takes_the_larger_of_well_and_overlap():
    # source and drain on vss, well on vtune: the overlap wins high, the well wins low
    high = nodes(v=[0.0, 0.0], w=[0.3, 0.3], g=[1.9, 1.0])
    assert records.oxide_peak(high, "v", "g", "v", "w") == (pytest.approx(1.9), "vgs")
    low = nodes(v=[0.0, 0.0], w=[1.8, 1.8], g=[0.2, 1.0])
    assert records.oxide_peak(low, "v", "g", "v", "w") == (pytest.approx(1.6), "vgb")


def test_missing_node_fails():
    with pytest.raises(KeyError):
        records.oxide_peak(nodes(g=[1.0]), "d", "g", "s", "b")


def charge_for(volts, width, length, multiplier, thickness, permittivity=3.9):
    return volts * records.VACUUM_PERMITTIVITY * permittivity / thickness * width * length * multiplier


def test_oxide_from_charge_known_answer():
    # a lower-group varactor: 18 units of 5/0.5 um on the pfet's 4.23 nm
    charge = charge_for(1.5, 5e-6, 0.5e-6, 18, 4.23e-9)
    assert charge == pytest.approx(5.511e-13, rel=1e-3)
    oxide = records.oxide_from_charge(charge, 5e-6, 0.5e-6, 18, 4.23e-9, 3.9)
    assert float(oxide) == pytest.approx(1.5, rel=1e-12)


def test_oxide_from_charge_keeps_the_sign():
    charge = charge_for(1.5, 20e-6, 20e-6, 1, 4.148e-9)
    oxide = records.oxide_from_charge([charge, -charge, 0.0], 20e-6, 20e-6, 1, 4.148e-9, 3.9)
    assert oxide == pytest.approx([1.5, -1.5, 0.0])


def test_pfet_charge_is_reported_with_the_sign_of_an_nfet():
    # ngspice gives a depleted pfet varactor (gate below its well) a positive qg
    thickness, permittivity, polarity = records.gate_oxide("sky130_fd_pr__pfet_01v8")
    charge = charge_for(0.47, 5e-6, 0.5e-6, 1, thickness, permittivity)
    oxide = records.oxide_from_charge(polarity * charge, 5e-6, 0.5e-6, 1, thickness, permittivity)
    assert float(oxide) == pytest.approx(-0.47)


@pytest.mark.parametrize("charge", [None, [], [1e-14, np.nan], [np.inf]])
def test_missing_or_non_finite_charge_fails(charge):
    with pytest.raises(post.BenchError):
        records.oxide_from_charge(charge, 5e-6, 0.5e-6, 18, 4.23e-9, 3.9)


@pytest.mark.parametrize("sizes", [(0.0, 0.5e-6, 18, 4.23e-9, 3.9), (5e-6, np.nan, 18, 4.23e-9, 3.9),
                                   (5e-6, 0.5e-6, 18, None, 3.9), (5e-6, 0.5e-6, -1, 4.23e-9, 3.9)])
def test_missing_or_bad_size_fails(sizes):
    with pytest.raises(post.BenchError):
        records.oxide_from_charge(1e-14, *sizes)


def test_unlisted_model_fails():
    with pytest.raises(post.BenchError):
        records.gate_oxide("sky130_fd_pr__pfet_01v8_hvt")


def test_charge_vectors_name_the_kit_device_inside_its_subcircuit():
    names = records.charge_vectors("xdut.xcore.X21", "sky130_fd_pr__pfet_01v8")
    assert names[0] == "@m.xdut.xcore.x21.msky130_fd_pr__pfet_01v8[qg]"
    assert [name[-3:] for name in names[1:]] == ["[w]", "[l]", "[m]"]
