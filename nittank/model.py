"""Model bench: the Verilog-A model's parameters from block simulations, and its frequency against the transistors."""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import post, sim, trim, trimbench, waves

ROOT = sim.ROOT
OSDI = ROOT / "build" / "model" / "nittank.osdi"
BAND_CODES = (0, 7, 8, 15)
LO_BAND_CODES = (0, 15)
# the divider's bias branches, 50 + 50 + 100 uA (blocks/divider.spice); the rest is the two latches' tails
LO_BIAS_CURRENT = 200e-6
AMPLITUDE_CODE = 4
# the pair's describing function: the trimmed frequency and about the trimmed tank swing
PAIR_FREQUENCY = 2.4e9
PAIR_SWINGS = (1.0, 1.5)
SINE_TUNE = 0.9
WINDOW = trimbench.WINDOW
# the upper group's pfets' C(u); each group's coupling capacitor, gate bias and share of the upper group's C
VARACTOR_SHAPE = ("c_var0", "c_var1", "v_var1", "w_var1", "c_var2", "v_var2", "w_var2")
VARACTOR_GROUPS = {"upper": ("c_couple", "v_gate", None), "lower": ("c_couple_low", "v_gate_low", "var_scale_low")}
WORKERS = 2


class ModelError(RuntimeError):
    """A block simulation or the model run gave no usable parameter or figure."""


# tank

def spiral_admittance(values, omega):
    """The spiral's differential admittance: L with series R, its own C, and c_sub in series with r_sub for its substrate."""
    inductance, resistance, capacitance, substrate_capacitance, substrate_resistance = values
    return (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance
            + 1 / (substrate_resistance + 1 / (1j * omega * substrate_capacitance)))


def spiral_fit(frequency, admittance):
    """L, R, C, c_sub and r_sub of the spiral from its differential admittance over the band."""
    omega = 2 * np.pi * frequency
    scale = np.array([1e-9, 1, 1e-15, 1e-15, 1e3])

    def residual(values):
        error = (spiral_admittance(values * scale, omega) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    best = None
    for substrate in ((20.0, 1.0), (50.0, 0.3), (10.0, 3.0)):
        found = optimize.least_squares(residual, [2.0, 3.0, 20.0, *substrate], x_scale=[1, 1, 10, 10, 1],
                                       bounds=([0.1, 0, 0, 1e-3, 1e-3], [20, 100, 1000, 1000, 1000]))
        if found.success and (best is None or found.cost < best.cost):
            best = found
    if best is None:
        raise ModelError("the spiral's impedance fit did not converge")
    values = best.x * scale
    worst = np.max(np.abs(best.fun))
    # The loss sets the swing but is a tenth of |Y| at Q = 10, so it is checked apart.
    loss = np.max(np.abs(spiral_admittance(values, omega).real / admittance.real - 1))
    if worst > 0.02 or loss > 0.02 or values[1] <= 0:
        raise ModelError(f"the spiral's impedance does not fit L, R, C and a substrate branch "
                         f"(worst error {worst:.3g}, worst loss error {loss:.3g})")
    return values


def tank_parameters(header_text, netlist, folder):
    """The spiral's L, R, C and substrate branch, fitted to its differential impedance around the band, and its halves' coupling."""
    sim.run(sim.deck("model_tank.sp", header_text, netlist), "model_tank", folder)
    table = post.read_table(Path(folder) / "model_tank.txt", 3)
    inductance, resistance, capacitance, substrate_capacitance, substrate_resistance = spiral_fit(
        table[:, 0], 1 / (table[:, 1] + 1j * table[:, 2]))

    # Each half with both ends' common-mode current sees l_half (1 - k); differentially 2 l_half (1 + k).
    common = np.loadtxt(Path(folder) / "model_tank_common.txt", ndmin=2)
    if common.shape != (1, 3) or not np.all(np.isfinite(common)):
        raise ModelError(f"model_tank_common.txt holds {common.shape} values, not one frequency and one complex voltage")
    common = common[0]
    common_inductance = common[2] / (2 * np.pi * common[0])
    ratio = common_inductance / inductance
    coupling = (1 - 2 * ratio) / (1 + 2 * ratio)
    if not 0 <= coupling < 1:
        raise ModelError(f"the spiral's halves read a coupling of {coupling:.3g}")
    return {"l_tank": inductance, "r_tank": resistance, "c_tank": capacitance, "k_tank": coupling,
            "c_sub": substrate_capacitance, "r_sub": substrate_resistance}


# core, tail and supply

def varactor_shape(values, gate):
    """The upper group's pfets' C against gate-to-well voltage: a floor and two rising tanh steps."""
    base, sharp, sharp_middle, sharp_width, broad, broad_middle, broad_width = values
    return (base + sharp / 2 * (1 + np.tanh((gate - sharp_middle) / sharp_width))
            + broad / 2 * (1 + np.tanh((gate - broad_middle) / broad_width)))


def varactor_charge(values, gate):
    """The charge of varactor_shape up to a constant, as the Verilog-A model writes it."""
    base, sharp, sharp_middle, sharp_width, broad, broad_middle, broad_width = values
    return (base * gate + sharp / 2 * (gate + sharp_width * np.log(np.cosh((gate - sharp_middle) / sharp_width)))
            + broad / 2 * (gate + broad_width * np.log(np.cosh((gate - broad_middle) / broad_width))))


def varactor_fit(gate, capacitance, gate_low, capacitance_low):
    """The upper group's C(u) as a floor and two rising tanh steps, a sharp one where its curve is steepest
    and a broad one, and the lower group's C(u) as a share of it, fitted on both groups' points at once."""
    order = np.argsort(gate)
    slopes = np.diff(capacitance[order]) / np.diff(gate[order])
    steepest = (gate[order][np.argmax(slopes)] + gate[order][np.argmax(slopes) + 1]) / 2
    points = np.concatenate([gate, gate_low])
    picofarads = np.concatenate([capacitance, capacitance_low]) * 1e12
    lower_points = np.arange(len(points)) >= len(gate)
    span = np.ptp(capacitance) * 1e12

    def residual(values):
        shape = varactor_shape(values[:-1], points)
        return np.where(lower_points, values[-1] * shape, shape) - picofarads

    lower = [0, 0, points.min() - 1, 0.02, 0, points.min() - 3, 0.05, 0.05]
    upper = [100, 100, points.max() + 1, 2, 100, points.max() + 3, 5, 20]
    share = np.median(capacitance_low) / np.median(capacitance)
    best = None
    for broad_width in (0.4, 0.8, 1.5):
        start = [0.5 * capacitance.min() * 1e12, 0.7 * span, steepest, 0.1, 0.3 * span, steepest, broad_width, share]
        found = optimize.least_squares(residual, start, bounds=(lower, upper))
        if found.success and (best is None or found.cost < best.cost):
            best = found
    worst = np.max(np.abs(best.fun)) if best is not None else np.inf
    if worst > 0.03 * span:
        raise ModelError(f"the varactor groups' C(u) does not fit two tanh steps (worst {worst * 1e3:.3g} fF "
                         f"of {span * 1e3:.3g} fF)")
    return best.x[:-1] * [1e-12, 1e-12, 1, 1, 1e-12, 1, 1], best.x[-1]


def varactor_split(capacitance, coupling, coupling_low):
    """The rest of the core, each group's coupling capacitor and each group's pfet C, from the tune sweep.

    With c_couple in series with the pfets' C_v on each side of a group, that group adds
    c_couple (1 - coupling) / 2 to the differential capacitance, where coupling = c_couple / (c_couple + C_v)
    is the share of the swing on its gates.
    """
    design = np.column_stack([np.ones_like(capacitance), (1 - coupling) / 2, (1 - coupling_low) / 2])
    if np.linalg.matrix_rank(design / np.abs(design).max(axis=0)) < 3:
        raise ModelError("the two groups' coupling does not vary apart over the tune sweep, so their capacitors can't be told apart")
    (rest, couple, couple_low), *_ = np.linalg.lstsq(design, capacitance, rcond=None)
    residual = np.max(np.abs(design @ [rest, couple, couple_low] - capacitance))
    if not (couple > 0 and couple_low > 0) or residual > 0.01 * np.ptp(capacitance):
        raise ModelError(f"the tune sweep does not read as two coupling capacitors in series with the varactor groups "
                         f"(c_couple {couple * 1e12:.3g} pF and {couple_low * 1e12:.3g} pF, worst {residual * 1e15:.3g} fF)")
    return rest, couple, couple_low, couple * (1 / coupling - 1), couple_low * (1 / coupling_low - 1)


def fundamental(folder, name, frequency, swing):
    """Capacitance and conductance that the core shows at the sine's fundamental, over its last five cycles."""
    table = post.read_table(Path(folder) / name, 3)
    time, current = table[:, 0], -(table[:, 1] - table[:, 2]) / 2
    last = time >= time[-1] - 5 / frequency
    time, current = time[last], current[last]
    omega = 2 * np.pi * frequency
    span = time[-1] - time[0]
    in_phase = np.trapezoid(current * np.sin(omega * time), time) * 2 / span
    quadrature = np.trapezoid(current * np.cos(omega * time), time) * 2 / span
    return quadrature / (omega * swing), in_phase / swing


def tanh_fundamental(swing, knee):
    """Fundamental of tanh(swing sin(theta) / knee), as a fraction of its unit square wave's 4 / pi."""
    theta = np.linspace(0, np.pi, 2001)
    return np.trapezoid(np.tanh(swing * np.sin(theta) / knee) * np.sin(theta), theta) / 2


def pair_current(swing, tail, gain, knee, cubic):
    """Fundamental of the model pair's current, gain tail / 2 tanh(v / knee) less cubic v^3, at a sine of the given swing."""
    return gain * tail / 2 * (4 / np.pi) * tanh_fundamental(swing, knee) - 0.75 * cubic * swing**3


def pair_parameters(small_signal, tail, large_signal):
    """v_knee, pair_gain and g_cubic so that the model's pair matches the transistors' small-signal
    conductance and their fundamental current at two swings (large_signal: {swing: conductance})."""
    (low, low_conductance), (high, high_conductance) = sorted(large_signal.items())

    def shape(gain):
        knee = gain * tail / 2 / small_signal
        cubic = (pair_current(low, tail, gain, knee, 0) - low_conductance * low) / (0.75 * low**3)
        return knee, cubic

    def mismatch(gain):
        knee, cubic = shape(gain)
        return pair_current(high, tail, gain, knee, cubic) - high_conductance * high

    if not mismatch(0.2) * mismatch(5) < 0:
        raise ModelError(f"no pair gain matches {low_conductance * 1e3:.3g} mS at {low} V and {high_conductance * 1e3:.3g} mS at {high} V")
    gain = optimize.brentq(mismatch, 0.2, 5)
    knee, cubic = shape(gain)
    return knee, gain, cubic


def fundamental_pair(folder):
    """The core's capacitance with the pair on, and the conductance that the pair adds, at each swing of the sine runs."""
    found = {}
    for swing in PAIR_SWINGS:
        on = fundamental(folder, f"model_swing_on_{swing:.1f}", PAIR_FREQUENCY, swing)
        off = fundamental(folder, f"model_swing_off_{swing:.1f}", PAIR_FREQUENCY, swing)
        found[swing] = (on[0], off[1] - on[1])
    return found


def model_varactor(parameters, swing, tune, group):
    """Differential capacitance of one of the model's varactor groups at the fundamental of a sine of the given swing.

    Each side's charge passes the coupling capacitor and the pfets in series, so the gate moves by x
    where c_couple (v - x) = Q(u + x) - Q(u).
    """
    couple_name, gate_name, share_name = VARACTOR_GROUPS[group]
    values = [parameters[name] * 1e12 if name.startswith("c_") else parameters[name] for name in VARACTOR_SHAPE]
    share = parameters[share_name] if share_name else 1.0
    couple = parameters[couple_name] * 1e12
    start = parameters[gate_name] - tune

    def charge(u):
        return share * varactor_charge(values, u)

    theta = np.linspace(0, 2 * np.pi, 721)[:-1]
    node = swing / 2 * np.sin(theta)
    charges = []
    for v in node:
        step = optimize.brentq(lambda x: couple * (v - x) - (charge(start + x) - charge(start)), -abs(v) - 1, abs(v) + 1)
        charges.append(couple * (v - step))
    side = 2 * np.mean(np.array(charges) * np.sin(theta)) / (swing / 2)
    return side / 2 * 1e-12


def large_signal_capacitance(parameters, pair):
    """c_pair and c_pair2: the core's capacitance beyond the model's own at each swing, as c_pair + c_pair2 v^2."""
    excess = {swing: found[0] - parameters["c_core"] - sum(model_varactor(parameters, swing, SINE_TUNE, group)
                                                           for group in VARACTOR_GROUPS)
              for swing, found in pair.items()}
    (low, low_excess), (high, high_excess) = sorted(excess.items())
    square = (high_excess - low_excess) / ((high**2 - low**2) / 4)
    return low_excess - square * low**2 / 4, square


def block_parameters(header_text, netlist, folder, vdd):
    outputs = ["model_core.txt", "model_tune.txt", "model_tail.txt"]
    outputs += [f"model_swing_{state}_{swing:.1f}" for state in ("on", "off") for swing in PAIR_SWINGS]
    for name in outputs:
        (Path(folder) / name).unlink(missing_ok=True)
    tunes = " ".join(f"{tune:.2g}" for tune in np.arange(0, vdd + 0.01, 0.1))
    sim.run(sim.deck("model_blocks.sp", header_text, netlist, [(r"^foreach tune .*$", f"foreach tune {tunes}")]),
            "model_blocks", folder)
    core = post.read_table(Path(folder) / "model_core.txt", 4)
    tune = post.read_table(Path(folder) / "model_tune.txt", 5)
    tail = post.read_table(Path(folder) / "model_tail.txt", 9)
    if len(core) != 10 or len(tail) != 4 or len(tune) != len(tunes.split()):
        raise ModelError(f"model_blocks wrote {len(core)} core, {len(tune)} tune and {len(tail)} tail rows")

    # The pair's balanced capacitance is left out: in oscillation each side is off or in
    # triode for most of the cycle (doc/design_notes.md).
    on, off = core[:5], core[5:]
    capacitance, loss = off[:, 1], off[:, 2]
    itail, isupply, ibuffer, viref, vout, vgate, vgate_low, idivider = tail[:, 1:].T
    rest, couple, couple_low, varactor, varactor_low = varactor_split(tune[:, 2], tune[:, 3], tune[:, 4])
    shape, share = varactor_fit(vgate[0] - tune[:, 1], varactor, vgate_low[0] - tune[:, 1], varactor_low)
    code4_tail = itail[3]
    pair = fundamental_pair(folder)
    knee, gain, cubic = pair_parameters(off[0, 2] - on[0, 2], code4_tail, {swing: found[1] for swing, found in pair.items()})
    parameters = {
        "c_core": rest,
        "g_core": loss[0],
        "c_couple": couple,
        "v_gate": vgate[0],
        "c_couple_low": couple_low,
        "v_gate_low": vgate_low[0],
        "var_scale_low": share,
        **dict(zip(VARACTOR_SHAPE, shape)),
        "i_tail": itail[0],
        "r_iref": viref[0] / 50e-6,
        "v_knee": knee,
        "pair_gain": gain,
        "g_cubic": cubic,
        "buffer_gain": on[0, 3],
        "buffer_shift": vdd - vout[0],
        "i_buffer": ibuffer[0],
        "i_bias": isupply[0],
        "i_lo": (idivider[0] - LO_BIAS_CURRENT) / 2,
    }
    for bit in range(4):
        parameters[f"c_bit{bit}"] = capacitance[bit + 1] - capacitance[0]
        parameters[f"g_bit{bit}"] = loss[bit + 1] - loss[0]
    for bit in range(3):
        parameters[f"i_bit{bit}"] = itail[bit + 1] - itail[0]
    parameters["c_pair"], parameters["c_pair2"] = large_signal_capacitance(parameters, pair)
    if parameters["v_knee"] <= 0 or min(itail) <= 0:
        raise ModelError(f"block parameters out of range: {parameters}")
    return parameters


# the model's own run

def model_card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model nittank_model nittank {values}"


def model_frequency(parameters, folder, band, amp, tune, vdd, name):
    """One transient of the model in the trim bench's circuit: frequency and swing, the frequency only
    when the output swings at least 0.3 V. The model needs none of the kit's device models."""
    time, output, _ = model_run(parameters, folder, band, amp, tune, vdd, name)
    return waves.live_frequency(time, output, *WINDOW)


def model_run(parameters, folder, band, amp, tune, vdd, name):
    """The model's output and LO (I) waveforms in the trim bench's circuit."""
    text = sim.filled("model.sp", [
        (".param vdd=1.8", f".param vdd={vdd:g}"),
        (".param b0=0 b1=0 b2=0 b3=1 a0=0 a1=0 a2=1 tune=0.9", f".param {trimbench.parameters(band, amp, tune)}"),
        (".model nittank_model nittank", model_card(parameters)),
        ("pre_osdi ../build/model/nittank.osdi", f"pre_osdi {OSDI}"),
        ("wrdata model.txt", f"wrdata {name}.txt"),
    ])
    sim.run(text, name, folder)
    time, values = post.transient(Path(folder) / f"{name}.txt", 3)
    return time, values[:, 0], values[:, 1]


def corner_parameters(header_text, netlist, folder, vdd):
    parameters = tank_parameters(header_text, netlist, folder)
    parameters.update(block_parameters(header_text, netlist, folder, vdd))
    return parameters


# records: the model over every code and vtune, and the trim on many model dies

def sweep():
    """Frequency and swing of the model at every band code over vtune 0 to vdd, at the corner."""
    header, netlist, folder = sim.environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    parameters = corner_parameters(sim.header_at(header), netlist, folder, vdd)
    tunes = np.round(np.arange(0, vdd + 0.01, 0.1), 2)
    points = [(band, tune) for band in range(16) for tune in tunes]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(lambda point: model_frequency(parameters, folder, point[0], AMPLITUDE_CODE, point[1], vdd,
                                                            f"sweep_{point[0]}_{point[1]:g}"), points))
    table = np.empty((16, len(tunes)))
    for (band, tune), (frequency, swing) in zip(points, found):
        table[band, np.searchsorted(tunes, tune)] = frequency
        print(f"sweep: band={band} vtune={tune:.1f} f_ghz={frequency / 1e9:.4f} swing_pk_v={swing:.3f}")

    # tuning gain at mid-rail, and the band's ends
    middle = np.argmin(np.abs(tunes - vdd / 2))
    kvco = (table[:, middle + 1] - table[:, middle - 1]) / (tunes[middle + 1] - tunes[middle - 1]) / 1e6
    print(f"f_min_ghz = {table.min() / 1e9:.4f}")
    print(f"f_max_ghz = {table.max() / 1e9:.4f}")
    print(f"kvco_mid_min_mhz_per_v = {min(kvco):.1f}")
    print(f"kvco_mid_max_mhz_per_v = {max(kvco):.1f}")
    return 0


YIELD_DIES = 100
YIELD_SAMPLES = 10
YIELD_SEED = 7
SPREAD = ("c_core", "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_var1", "v_var1", "c_var2", "v_var2", "var_scale_low",
          "v_gate", "v_gate_low", "i_tail", "i_bit0", "i_bit1", "i_bit2")
REACH = {"wide": (0.3, 1.5), "stretch": (0.5, 1.3)}


def mismatch_header(header_text, seed):
    """The header with the kit's mismatch switched on and its own seed, as signoff sets a mismatch sample."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", header_text)
    text, seeded = re.subn(r"(?m)^\.option seed=\S+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise ModelError("the header has no MC_MM_SWITCH or seed line to set")
    return text


def recentring(transistors, model):
    """Ratio of the transistor die's frequency to the model's at each point; both map a vtune or a band code to Hz."""
    if sorted(transistors) != sorted(model):
        raise ModelError(f"the transistor die is measured at {sorted(transistors)}, the model at {sorted(model)}")
    ratios = {}
    for tune in sorted(transistors):
        values = (transistors[tune], model[tune])
        if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"no ratio at {tune:g} from {values[0]!r} Hz on transistors and {values[1]!r} Hz in the model")
        ratios[tune] = values[0] / values[1]
    return ratios


def die_offsets(samples, dies, seed):
    """Offsets of each die from the mean, drawn with the samples' own covariance.

    Each die is a random combination of the samples' deviations, so parameters that move together in
    the samples (the two gate biases from one current) move together on the dies too.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape[0] < 2 or not np.all(np.isfinite(samples)):
        raise ModelError(f"the mismatch samples give no spread (shape {samples.shape})")
    deviations = (samples - samples.mean(axis=0)) / np.sqrt(samples.shape[0] - 1)
    return np.random.default_rng(seed).normal(size=(dies, samples.shape[0])) @ deviations


def reach_dies(reaches):
    """Number of dies whose frequencies at each REACH window's ends span the target; reaches map vtune to Hz."""
    met = {name: 0 for name in REACH}
    for reach in reaches:
        for name, (low, high) in REACH.items():
            met[name] += reach[low] <= trim.TARGET_FREQUENCY_HZ <= reach[high]
    return met


def trim_yield():
    """Band trim at 27 C and 1.8 V on model dies spread as the mismatch samples, then the tune reach at the corner,
    first on the model as it stands and then re-centred on the nominal transistor die."""
    header, netlist, folder = sim.environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    at_trim = sim.header_at(header, trimbench.TRIM_TEMPERATURE, trimbench.TRIM_VDD)
    at_corner = sim.header_at(header)
    nominal_trim = corner_parameters(at_trim, netlist, folder, trimbench.TRIM_VDD)
    nominal_corner = corner_parameters(at_corner, netlist, folder, vdd)

    # The model is re-centred on the nominal transistor die: the tester's two band probes at 27 C by
    # the ratio of the die's frequency to the model's at each probe code, and the curve at the corner
    # by the same ratio at each vtune of the reach windows, at the die's trimmed codes. Every model die
    # gets the same ratios, whichever band code it trims to.
    probes = {}
    transistor_band, transistor_amp = trimbench.trim_die(header, netlist, folder, probes)
    model_probes = {code: model_frequency(nominal_trim, folder, code, AMPLITUDE_CODE, trim.TUNE_POINT_V, trimbench.TRIM_VDD,
                                          f"recentre_model_band{code}")[0] for code in trim.BAND_PROBES}
    probe_ratios = recentring(probes, model_probes)
    for code in trim.BAND_PROBES:
        print(f"recentre: probe band={code} f_transistors_ghz={probes[code] / 1e9:.5f} "
              f"f_model_ghz={model_probes[code] / 1e9:.5f} ratio={probe_ratios[code]:.5f}")
    tunes = sorted({tune for pair in REACH.values() for tune in pair})
    codes = (transistor_band, transistor_amp)
    measured = trimbench.run_all({f"recentre_vt{tune:g}": (*codes, tune) for tune in tunes}, at_corner, netlist, folder)
    transistors = {tune: measured[f"recentre_vt{tune:g}"]["frequency"] for tune in tunes}
    model = {tune: model_frequency(nominal_corner, folder, *codes, tune, vdd, f"recentre_model_vt{tune:g}")[0]
             for tune in tunes}
    ratios = recentring(transistors, model)
    for tune in tunes:
        print(f"recentre: vtune={tune:g} band={transistor_band} amp={transistor_amp} "
              f"f_transistors_ghz={transistors[tune] / 1e9:.5f} f_model_ghz={model[tune] / 1e9:.5f} ratio={ratios[tune]:.5f}")

    # spread of the bank, varactor, gate bias and tail over mismatch samples at the trim's conditions
    samples = []
    for seed in range(1, YIELD_SAMPLES + 1):
        found = block_parameters(mismatch_header(at_trim, seed), netlist, folder, trimbench.TRIM_VDD)
        samples.append([found[name] for name in SPREAD])
    samples = np.array(samples)
    for name, value, deviation in zip(SPREAD, samples.mean(axis=0), samples.std(axis=0, ddof=1)):
        print(f"spread: {name} mean={value:.5g} sigma={deviation:.3g}")
    offsets = die_offsets(samples, YIELD_DIES, YIELD_SEED)

    def die(index):
        shifted = dict(zip(SPREAD, offsets[index]))
        at_trim_die = {name: value + shifted.get(name, 0.0) for name, value in nominal_trim.items()}
        at_corner_die = {name: value + shifted.get(name, 0.0) for name, value in nominal_corner.items()}
        found = {code: model_frequency(at_trim_die, folder, code, AMPLITUDE_CODE, trim.TUNE_POINT_V,
                                       trimbench.TRIM_VDD, f"die{index}_band{code}")[0] for code in trim.BAND_PROBES}
        bands = {"raw": trim.band_code(list(found.items())),
                 "recentred": trim.band_code([(code, frequency * probe_ratios[code]) for code, frequency in found.items()])}
        reach = {}
        for band in set(bands.values()):
            reach[band] = {tune: model_frequency(at_corner_die, folder, band, AMPLITUDE_CODE, tune, vdd,
                                                 f"die{index}_band{band}_tune{tune:g}")[0] for tune in tunes}
        return bands, {"raw": reach[bands["raw"]],
                       "recentred": {tune: frequency * ratios[tune] for tune, frequency in reach[bands["recentred"]].items()}}

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        dies = list(pool.map(die, range(YIELD_DIES)))
    for index, (bands, reach) in enumerate(dies):
        for kind in ("raw", "recentred"):
            line = " ".join(f"f{tune:g}v={frequency / 1e9:.4f}" for tune, frequency in reach[kind].items())
            print(f"die: {index} {kind} band={bands[kind]} {line}")

    # both counts
    met = reach_dies([reach["raw"] for _, reach in dies])
    recentred = reach_dies([reach["recentred"] for _, reach in dies])
    print(f"dies = {YIELD_DIES}")
    print(f"transistor_band_code = {transistor_band}")
    print(f"transistor_amp_code = {transistor_amp}")
    print(f"reach_wide_dies = {met['wide']}")
    print(f"reach_stretch_dies = {met['stretch']}")
    print(f"reach_wide_dies_recentred = {recentred['wide']}")
    print(f"reach_stretch_dies_recentred = {recentred['stretch']}")
    return 0


def agreement():
    header, netlist, folder = sim.environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    at_corner = sim.header_at(header)
    parameters = corner_parameters(at_corner, netlist, folder, vdd)
    for name, value in parameters.items():
        print(f"# {name} = {value:.6g}")

    points = {f"f_code{code}": (code, AMPLITUDE_CODE, vdd / 2) for code in BAND_CODES}
    found = trimbench.run_all(points, at_corner, netlist, folder)
    transistors = {name: run["frequency"] for name, run in found.items()}
    runs = {name: model_run(parameters, folder, *point, vdd, f"model_{name}") for name, point in points.items()}
    model = {name: waves.live_frequency(time, output, *WINDOW) for name, (time, output, _) in runs.items()}

    errors = []
    for name in points:
        frequency, swing = model[name]
        error = abs(frequency - transistors[name]) / transistors[name] * 100
        errors.append(error)
        print(f"{name}_transistors_ghz = {transistors[name] / 1e9:.6g}")
        print(f"{name}_model_ghz = {frequency / 1e9:.6g}")
        print(f"{name}_model_swing_pk_v = {swing:.4g}")
        print(f"{name}_error_pct = {error:.4g}")
    print(f"freq_error_pct = {max(errors):.4g}")

    # the LO at both ends of the band, from the same runs
    lo_errors = []
    for code in LO_BAND_CODES:
        name = f"f_code{code}"
        time, _, in_phase = runs[name]
        model_lo = waves.frequency(time, in_phase, *WINDOW)
        transistor_lo = found[name]["lo_frequency"]
        error = abs(model_lo - transistor_lo) / transistor_lo * 100
        lo_errors.append(error)
        print(f"f_lo_code{code}_transistors_ghz = {transistor_lo / 1e9:.6g}")
        print(f"f_lo_code{code}_model_ghz = {model_lo / 1e9:.6g}")
    print(f"lo_freq_error_pct = {max(lo_errors):.4g}")
    return 0


COMMANDS = {"agreement": agreement, "sweep": sweep, "trim-yield": trim_yield}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="agreement", choices=sorted(COMMANDS))
    options = parser.parse_args(argv)
    try:
        return COMMANDS[options.command]()
    except (sim.SimulationError, post.BenchError, waves.WaveError, trim.TrimError, ModelError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
