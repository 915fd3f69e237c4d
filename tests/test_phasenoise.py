import math

import numpy as np
import pytest

from nittank import phasenoise


def test_leeson_known_answer():
    # F = 4, 27 C, 2.14 mW, 2.4 GHz, Q = 6.5 at 1 MHz: about -122.8 dBc/Hz
    level = phasenoise.leeson_dbc(4, 27, 2.14e-3, 2.4e9, 6.5)
    kt = phasenoise.BOLTZMANN * 300.15
    assert level == pytest.approx(10 * math.log10(8 * kt / 2.14e-3 * (2.4e9 / 13e6) ** 2), abs=1e-9)
    assert level == pytest.approx(-122.8, abs=0.2)


def test_leeson_scales_as_it_should():
    base = phasenoise.leeson_dbc(4, 27, 2e-3, 2.4e9, 6.5)
    assert phasenoise.leeson_dbc(8, 27, 2e-3, 2.4e9, 6.5) - base == pytest.approx(3.01, abs=0.01)
    assert phasenoise.leeson_dbc(4, 27, 2e-3, 2.4e9, 13) - base == pytest.approx(-6.02, abs=0.01)
    assert phasenoise.leeson_dbc(4, 27, 2e-3, 2.4e9, 6.5, offset_hz=2e6) - base == pytest.approx(-6.02, abs=0.01)


def test_fm_known_answer():
    # 170 MHz/V and 5 nV/rtHz at 1 MHz: (0.85)^2 / 2e12
    assert phasenoise.fm_dbc(170e6, 5e-9) == pytest.approx(10 * math.log10(0.85**2 / 2e12), abs=1e-9)


def test_add_in_power():
    assert phasenoise.add_dbc(-120, -120) == pytest.approx(-116.99, abs=0.01)
    assert phasenoise.add_dbc(-120, -140) == pytest.approx(-119.957, abs=0.001)


def test_resonance_of_a_parallel_rlc():
    frequency = np.linspace(1.9e9, 2.9e9, 2001)
    resistance, inductance = 200.0, 2e-9
    capacitance = 1 / ((2 * np.pi * 2.4e9) ** 2 * inductance)
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    f0, peak, q = phasenoise.resonance(frequency, impedance)
    assert f0 == pytest.approx(2.4e9, rel=1e-3)
    assert peak == pytest.approx(200, rel=1e-3)
    assert q == pytest.approx(resistance / (2 * np.pi * 2.4e9 * inductance), rel=0.01)


def test_resonance_outside_the_sweep_is_refused():
    frequency = np.linspace(1e9, 2e9, 101)
    with pytest.raises(phasenoise.NoiseError):
        phasenoise.resonance(frequency, 1 / (1 / 200 + 1j * 2 * np.pi * frequency * 1e-12 + 1 / (1j * 2 * np.pi * frequency * 1e-9)))


def test_flatten_maps_ports_and_keeps_inner_names():
    top = ".subckt nittank vdd vss a\nx1 a vss b cell\n+ vdd cell2\nr1 b vss 1k\n.ends nittank\n"
    deck = "* t\nxdut supply 0 in nittank\nc1 b 0 1p\n"
    flat = phasenoise.flatten_top(deck, top)
    assert "x1 in 0 b cell supply cell2" in flat
    assert "r1 b 0 1k" in flat and "xdut" not in flat


def test_sense_tail_moves_only_the_flattened_mirror_output():
    deck = (".subckt nittank vdd vss\nxtail tail idac icas tail_en tail_enb vdd vss tail\n.ends nittank\n"
            "xtail tail idac icas tail_en tail_enb vdd 0 tail\nxcore tp tn tail vtune 0 core\n")
    sensed = phasenoise.sense_tail(deck)
    assert "xtail tail_mirror idac icas tail_en tail_enb vdd 0 tail" in sensed
    assert "xtail tail idac icas tail_en tail_enb vdd vss tail" in sensed
    assert "vtailsense tail tail_mirror 0" in sensed
    with pytest.raises(phasenoise.NoiseError):
        phasenoise.sense_tail("xcore tp tn tail vtune 0 core\n")


def test_contributions_sum_each_device_in_power(tmp_path):
    summary = tmp_path / "devices.txt"
    summary.write_text(
        "frequency = 1.000000e+06\n"
        "onoise_spectrum = 5.000000e-10\n"
        "onoise.m.xtail.xout1.msky130_fd_pr__nfet_01v8 = 3.000000e-11\n"
        "onoise.m.xtail.xout1.msky130_fd_pr__nfet_01v8.1overf = 2.900000e-11\n"
        "onoise_r.xtail.xrf.x0.rbody = 3.000000e-11\n"
        "onoise_r.xtail.xrf.x0.rbody_thermal = 3.000000e-11\n"
        "onoise_r.xtail.xrf.x0.rhead = 4.000000e-11\n"
        "onoise_r.xbias.r_m = 1.000000e-11\n"
        "onoise_r.xbias.r_m_thermal = 1.000000e-11\n")
    found = phasenoise.contributions(summary)
    assert found == {
        "m.xtail.xout1.msky130_fd_pr__nfet_01v8": pytest.approx(3e-11),
        "r.xtail.xrf.x0": pytest.approx(5e-11),
        "r.xbias.r_m": pytest.approx(1e-11),
    }


def test_contributions_refuse_an_empty_summary(tmp_path):
    summary = tmp_path / "devices.txt"
    summary.write_text("frequency = 1.000000e+06\nonoise_spectrum = 5.000000e-10\n")
    with pytest.raises(phasenoise.NoiseError):
        phasenoise.contributions(summary)
    with pytest.raises(phasenoise.NoiseError):
        phasenoise.contributions(tmp_path / "missing.txt")
