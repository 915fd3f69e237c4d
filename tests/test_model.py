import numpy as np
import pytest

from nittank import logic, model


def test_varactor_fit_recovers_two_steps():
    gate = np.arange(-0.36, 1.45, 0.1)
    truth = [0.26, 0.5, 0.23, 0.15, 0.67, 0.12, 1.0]
    capacitance = model.varactor_shape(truth, gate) * 1e-12
    fitted = model.varactor_fit(gate, capacitance)
    scaled = fitted * [1e12, 1e12, 1, 1, 1e12, 1, 1]
    assert np.max(np.abs(model.varactor_shape(scaled, gate) - capacitance * 1e12)) < 1e-3


def test_varactor_fit_refuses_a_curve_without_a_step():
    gate = np.arange(-0.36, 1.45, 0.1)
    capacitance = (1.3 + 0.2 * np.cos(4 * gate)) * 1e-12
    with pytest.raises(model.ModelError):
        model.varactor_fit(gate, capacitance)


def test_varactor_split_reads_the_series_capacitor():
    couple, rest = 5.7e-12, 0.96e-12
    varactor = np.linspace(0.5e-12, 1.3e-12, 19)
    coupling = couple / (couple + varactor)
    capacitance = rest + couple * varactor / (couple + varactor) / 2
    found_couple, found_rest, found_varactor = model.varactor_split(capacitance, coupling)
    assert found_couple == pytest.approx(couple)
    assert found_rest == pytest.approx(rest)
    assert np.allclose(found_varactor, varactor)


def test_model_varactor_at_small_swing_is_the_series_pair():
    parameters = {"c_couple": 5.7e-12, "v_gate": 1.44, "c_var0": 0.26e-12, "c_var1": 0.5e-12, "v_var1": 0.23,
                  "w_var1": 0.15, "c_var2": 0.67e-12, "v_var2": 0.12, "w_var2": 1.0}
    tune = 0.9
    values = [parameters[name] * (1e12 if name.startswith("c_var") else 1) for name in
              ("c_var0", "c_var1", "v_var1", "w_var1", "c_var2", "v_var2", "w_var2")]
    pfet = model.varactor_shape(values, parameters["v_gate"] - tune) * 1e-12
    series = parameters["c_couple"] * pfet / (parameters["c_couple"] + pfet)
    assert model.model_varactor(parameters, 0.002, tune) == pytest.approx(series / 2, rel=1e-3)


def test_tanh_fundamental_limits():
    assert model.tanh_fundamental(50.0, 0.1) == pytest.approx(1.0, abs=0.01)
    assert model.tanh_fundamental(0.001, 1.0) == pytest.approx(0.001 * np.pi / 4, rel=1e-3)


def test_pair_parameters_match_all_three_conductances():
    tail, small = 5e-3, 14e-3
    large = {1.0: 3.7e-3, 1.5: 2.45e-3}
    knee, gain, cubic = model.pair_parameters(small, tail, large)
    assert gain * tail / 2 / knee == pytest.approx(small)
    for swing, conductance in large.items():
        assert model.pair_current(swing, tail, gain, knee, cubic) / swing == pytest.approx(conductance, rel=1e-6)


def test_pair_parameters_refuse_an_impossible_swing():
    with pytest.raises(model.ModelError):
        model.pair_parameters(14e-3, 5e-3, {1.0: 50e-3, 1.5: 40e-3})


def test_fundamental_reads_capacitance_and_conductance(tmp_path):
    frequency, swing, capacitance, conductance = 2.4e9, 1.0, 1.5e-12, -3e-3
    time = np.arange(0, 6e-9, 1e-12)
    omega = 2 * np.pi * frequency
    current = conductance * swing * np.sin(omega * time) + capacitance * swing * omega * np.cos(omega * time)
    # ngspice's i(vtp) and i(vtn): current into each source's positive node
    np.savetxt(tmp_path / "swing.txt", np.column_stack([time, -current, current]))
    found = model.fundamental(tmp_path, "swing.txt", frequency, swing)
    assert found[0] == pytest.approx(capacitance, rel=5e-3)
    assert found[1] == pytest.approx(conductance, rel=5e-3)


def test_mismatch_header_sets_switch_and_seed():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = model.mismatch_header(header, 5)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=5" in text
    with pytest.raises(model.ModelError):
        model.mismatch_header(".temp 27\n", 5)


def test_logic_words_follow_the_cosim_wrapper():
    step = logic.Segment("band", 20e-9, 1, 0b1010, 0b011)
    assert step.stimulus == 0b011_1010_1
    assert step.drive == 0b01_100_011_0101_1010
    text, stop = logic.vector_file([step, logic.Segment("off", 10e-9, 0, 0, 0)])
    first, second = text.splitlines()
    assert first.split()[1:] == ["0s", "1s", "1s", "1s", "0s", "1s", "0s", "1s"]
    assert second.split()[0] == "2.0000e-08"
    assert stop == pytest.approx(30e-9)


def test_recentring_is_the_frequency_ratio_at_each_vtune():
    ratios = model.recentring({0.3: 2.34e9, 1.5: 2.46e9}, {1.5: 2.50e9, 0.3: 2.30e9})
    assert ratios == {0.3: pytest.approx(2.34 / 2.30), 1.5: pytest.approx(2.46 / 2.50)}


def test_recentring_refuses_unmatched_or_missing_frequencies():
    with pytest.raises(model.ModelError):
        model.recentring({0.3: 2.34e9, 1.5: 2.46e9}, {0.3: 2.30e9})
    with pytest.raises(model.ModelError):
        model.recentring({0.3: 2.34e9}, {0.3: float("nan")})
    with pytest.raises(model.ModelError):
        model.recentring({0.3: None}, {0.3: 2.30e9})


def test_reach_dies_counts_each_window_and_its_recentred_dies():
    # the second die misses 2.4 GHz at 1.5 V until its curve is scaled up by 1 %
    dies = [{0.3: 2.35e9, 0.5: 2.36e9, 1.3: 2.42e9, 1.5: 2.45e9}, {0.3: 2.33e9, 0.5: 2.34e9, 1.3: 2.37e9, 1.5: 2.39e9}]
    assert model.reach_dies(dies) == {"wide": 1, "stretch": 1}
    scaled = [{tune: frequency * 1.01 for tune, frequency in die.items()} for die in dies]
    assert model.reach_dies(scaled) == {"wide": 2, "stretch": 1}
