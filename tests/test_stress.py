import numpy as np
import pytest

from nittank import records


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
