import numpy as np
import pytest

from nittank import logic, model


def test_spiral_fit_recovers_the_substrate_branch():
    frequency = np.linspace(1.8e9, 3.2e9, 15)
    truth = [1.96e-9, 2.8, 30e-15, 20e-15, 1800]
    found = model.spiral_fit(frequency, model.spiral_admittance(truth, 2 * np.pi * frequency))
    assert found == pytest.approx(truth, rel=1e-4)


def test_spiral_fit_refuses_an_impedance_without_a_winding():
    frequency = np.linspace(1.8e9, 3.2e9, 15)
    admittance = 1e-3 + 1j * 2 * np.pi * frequency * 1e-12 * np.cos(frequency / 1e8)
    with pytest.raises(model.ModelError):
        model.spiral_fit(frequency, admittance)


TRUTH = [0.19, 0.36, 0.23, 0.14, 0.48, 0.19, 0.68]
PARAMETERS = {"c_couple": 5.45e-12, "v_gate": 1.07, "c_couple_low": 3.64e-12, "v_gate_low": 0.58, "var_scale_low": 0.51,
              **{name: value * (1e-12 if name.startswith("c_") else 1) for name, value in zip(model.VARACTOR_SHAPE, TRUTH)}}


def test_varactor_fit_recovers_both_groups():
    tune = np.arange(0, 1.81, 0.1)
    gate, gate_low = 1.07 - tune, 0.58 - tune
    capacitance = model.varactor_shape(TRUTH, gate) * 1e-12
    capacitance_low = 0.51 * model.varactor_shape(TRUTH, gate_low) * 1e-12
    shape, share = model.varactor_fit(gate, capacitance, gate_low, capacitance_low)
    scaled = shape * [1e12, 1e12, 1, 1, 1e12, 1, 1]
    assert share == pytest.approx(0.51, rel=1e-3)
    assert np.max(np.abs(model.varactor_shape(scaled, gate) - capacitance * 1e12)) < 1e-3
    assert np.max(np.abs(share * model.varactor_shape(scaled, gate_low) - capacitance_low * 1e12)) < 1e-3


def test_varactor_fit_refuses_a_curve_without_a_step():
    tune = np.arange(0, 1.81, 0.1)
    gate, gate_low = 1.07 - tune, 0.58 - tune
    capacitance = (1.3 + 0.2 * np.cos(4 * gate)) * 1e-12
    with pytest.raises(model.ModelError):
        model.varactor_fit(gate, capacitance, gate_low, (0.6 + 0.1 * np.cos(4 * gate_low)) * 1e-12)


def tune_sweep(rest, couple, couple_low):
    tune = np.arange(0, 1.81, 0.1)
    varactor = model.varactor_shape(TRUTH, 1.07 - tune) * 1e-12
    varactor_low = 0.51 * model.varactor_shape(TRUTH, 0.58 - tune) * 1e-12
    coupling, coupling_low = couple / (couple + varactor), couple_low / (couple_low + varactor_low)
    capacitance = rest + couple * varactor / (couple + varactor) / 2 + couple_low * varactor_low / (couple_low + varactor_low) / 2
    return capacitance, coupling, coupling_low, varactor, varactor_low


def test_varactor_split_reads_both_series_capacitors():
    capacitance, coupling, coupling_low, varactor, varactor_low = tune_sweep(0.57e-12, 5.45e-12, 3.64e-12)
    rest, couple, couple_low, found, found_low = model.varactor_split(capacitance, coupling, coupling_low)
    assert rest == pytest.approx(0.57e-12)
    assert couple == pytest.approx(5.45e-12)
    assert couple_low == pytest.approx(3.64e-12)
    assert np.allclose(found, varactor) and np.allclose(found_low, varactor_low)


def test_varactor_split_refuses_groups_that_move_together():
    capacitance, coupling, _, _, _ = tune_sweep(0.57e-12, 5.45e-12, 3.64e-12)
    with pytest.raises(model.ModelError):
        model.varactor_split(capacitance, coupling, coupling)


def test_varactor_split_refuses_a_sweep_that_is_no_series_pair():
    capacitance, coupling, coupling_low, _, _ = tune_sweep(0.57e-12, 5.45e-12, 3.64e-12)
    with pytest.raises(model.ModelError):
        model.varactor_split(capacitance[::-1], coupling, coupling_low)


@pytest.mark.parametrize("group", sorted(model.VARACTOR_GROUPS))
def test_model_varactor_at_small_swing_is_each_group_in_series(group):
    tune = 0.9
    couple_name, gate_name, share_name = model.VARACTOR_GROUPS[group]
    share = PARAMETERS[share_name] if share_name else 1.0
    pfet = share * model.varactor_shape(TRUTH, PARAMETERS[gate_name] - tune) * 1e-12
    series = PARAMETERS[couple_name] * pfet / (PARAMETERS[couple_name] + pfet)
    assert model.model_varactor(PARAMETERS, 0.002, tune, group) == pytest.approx(series / 2, rel=1e-3)


def test_model_varactor_charge_is_the_shape_integrated():
    gate = np.linspace(-1.5, 1.5, 3001)
    charge = model.varactor_charge(TRUTH, gate)
    assert np.allclose(np.gradient(charge, gate)[1:-1], model.varactor_shape(TRUTH, gate)[1:-1], rtol=1e-4)


def test_large_signal_capacitance_takes_both_groups_out():
    parameters = {**PARAMETERS, "c_core": 0.57e-12}
    groups = {swing: sum(model.model_varactor(parameters, swing, model.SINE_TUNE, group) for group in model.VARACTOR_GROUPS)
              for swing in model.PAIR_SWINGS}
    pair = {swing: (parameters["c_core"] + groups[swing] - 0.08e-12 + 0.13e-12 * swing**2 / 4, 0.0) for swing in model.PAIR_SWINGS}
    linear, square = model.large_signal_capacitance(parameters, dict(reversed(pair.items())))
    assert linear == pytest.approx(-0.08e-12, rel=1e-6)
    assert square == pytest.approx(0.13e-12, rel=1e-6)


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
    assert step.stimulus == 0b1_011_1010_1
    assert step.drive == 0b01_01_100_011_0101_1010
    text, stop = logic.vector_file([step, logic.Segment("off", 10e-9, 0, 0, 0)])
    first, second = text.splitlines()
    assert first.split()[1:] == ["1s", "0s", "1s", "1s", "1s", "0s", "1s", "0s", "1s"]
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


def test_die_offsets_keep_the_samples_correlation_and_spread():
    # the second column moves with the first at twice the size, the third against it
    base = np.array([1.0, -2.0, 0.5, 1.5, -1.0])
    samples = np.column_stack([base, 2 * base + 7.0, -base])
    offsets = model.die_offsets(samples, 4000, 3)
    assert offsets.shape == (4000, 3)
    assert np.allclose(offsets[:, 1], 2 * offsets[:, 0])
    assert np.allclose(offsets[:, 2], -offsets[:, 0])
    assert np.std(offsets[:, 0]) == pytest.approx(np.std(base, ddof=1), rel=0.05)
    assert abs(np.mean(offsets[:, 0])) < 0.1


def test_die_offsets_refuse_too_few_or_garbled_samples():
    with pytest.raises(model.ModelError):
        model.die_offsets([[1.0, 2.0]], 10, 1)
    with pytest.raises(model.ModelError):
        model.die_offsets([[1.0, 2.0], [float("nan"), 1.0]], 10, 1)


def test_lo_on_needs_en_and_lo_en():
    assert [logic.Segment("lo", 1e-9, en, 0, 0, lo_en).lo_on for en, lo_en in ((0, 0), (0, 1), (1, 0), (1, 1))] == [0, 0, 0, 1]
    assert logic.Segment("lo", 1e-9, 1, 0, 0, 0).drive >> 16 == 0b10
    assert logic.Segment("lo", 1e-9, 0, 0, 0, 1).drive >> 16 == 0b10
