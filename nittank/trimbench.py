"""Trim bench: trim a die at 27 C and 1.8 V, then measure it at the corner with the codes held."""

import concurrent.futures
import dataclasses
import sys

import numpy as np

from . import lock, phasenoise, post, sim, trim, waves

TRIM_TEMPERATURE = 27
TRIM_VDD = 1.8
WINDOW = (20e-9, 30e-9)
TUNE_POINTS = {"f_vt0v3_ghz": 0.3, "f_vt1v5_ghz": 1.5, "f_vt0v5_ghz": 0.5, "f_vt1v3_ghz": 1.3, "f_vt0v9_ghz": 0.9}
WORKERS = 3
# lock point: confirmed within 2 MHz of the target, local Kvco from runs 50 mV either side
LOCK_TOLERANCE_HZ = 2e6
LOCK_STEP_V = 0.05
LOCK_ROUNDS = 3
# bench current at the tail port for the swing path, as a share of the tail current (1 to 2 %)
TAIL_PUSH = 0.015
# varactor gate biases and the bench current pushed into each, about 0.1 V through its 2 MOhm filter
BIASES = {"k_high": "vvar", "k_low": "vvar_low"}
BIAS_SHIFT_A = 50e-9


def parameters(band, amp, tune):
    bits = [f"b{bit}={(band >> bit) & 1}" for bit in range(4)] + [f"a{bit}={(amp >> bit) & 1}" for bit in range(3)]
    return " ".join(bits) + f" tune={tune:g}"


def deck(header_text, netlist, band, amp, tune, replacements=()):
    """The trim deck at the given codes and tune voltage, with further line replacements."""
    return sim.deck("trim.sp", header_text, netlist,
                    [(r"^\.param b0=.*$", f".param {parameters(band, amp, tune)}"), *replacements])


def measure(name, header_text, netlist, folder, band, amp, tune):
    """One transient of the whole circuit; frequency only when the output swings at least 0.3 V."""
    text = deck(header_text, netlist, band, amp, tune, [(r"^wrdata trim\.txt", f"wrdata {name}.txt")])
    sim.run(text, name, folder)
    time, values = post.transient(folder / f"{name}.txt", 5)
    output, supply, tank, in_phase = values.T
    frequency, swing = waves.live_frequency(time, output, *WINDOW)
    return {
        "frequency": frequency,
        "swing": swing,
        "tank_swing": waves.swing(time, tank, *WINDOW),
        "supply_current": -waves.mean_over_cycles(time, supply, output, *WINDOW),
        "lo_frequency": waves.frequency(time, in_phase, *WINDOW),
    }


def pushed(name, header_text, netlist, folder, band, amp, tune, node, current):
    """Frequency and the node's mean voltage with a bench current into one node of the flattened top level.

    The current source is in the operating point, so the run starts from the state it sets.
    """
    text = deck(header_text, netlist, band, amp, tune, [(r"^\.save .*$", f".save v(outp) v(outn) v(xdut.{node})"),
                                                         (r"^wrdata trim\.txt.*$", f"wrdata {name}.txt v(outp)-v(outn) v({node})")])
    text = phasenoise.flattened(text).replace("xdut.", "")
    text = text.replace("\n.control", f"\nipush 0 {node} dc {current:g}\n.control", 1)
    sim.run(text, name, folder)
    time, values = post.transient(folder / f"{name}.txt", 3)
    output, voltage = values.T
    frequency, _ = waves.live_frequency(time, output, *WINDOW)
    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    return frequency, float(np.mean(voltage[keep]))


def sensitivities(header_text, netlist, folder, band, amp, tune, tail_current):
    """-df/dV of each gate group's bias from a push and a pull of it, and -df/dI of the tail current from a
    bench current of both signs beside the mirror's output; and each bias's voltage.

    The tail's pair of runs share the operating point's gate charge and the drift after the start, so their
    difference is the frequency's sensitivity to the tail current at fixed gate charge.
    """
    # a current out of node tail adds to what the pair's sources carry
    pushes = {(key, sign): (node, sign * BIAS_SHIFT_A) for key, node in BIASES.items() for sign in (1, -1)}
    pushes.update({("k_tail", sign): ("tail", -sign * TAIL_PUSH * tail_current) for sign in (1, -1)})
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {case: pool.submit(pushed, f"push_{case[0]}_{'up' if case[1] > 0 else 'down'}", header_text, netlist,
                                  folder, band, amp, tune, *push) for case, push in pushes.items()}
        runs = {case: future.result() for case, future in runs.items()}
    shares, biases = {}, {}
    for key, node in BIASES.items():
        (f_up, v_up), (f_down, v_down) = runs[(key, 1)], runs[(key, -1)]
        if not v_up - v_down > 1e-3:
            raise post.BenchError(f"the bench current moved {node} by only {(v_up - v_down) * 1e3:.3g} mV")
        shares[key] = -lock.central_slope(f_up, f_down, (v_up - v_down) / 2)
        biases[node] = (v_up + v_down) / 2
    shares["k_tail"] = -lock.central_slope(runs[("k_tail", 1)][0], runs[("k_tail", -1)][0], TAIL_PUSH * tail_current)
    return shares, biases


def run_all(points, header_text, netlist, folder):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(measure, name, header_text, netlist, folder, *point) for name, point in points.items()}
        return {name: future.result() for name, future in futures.items()}


def trim_die(header, netlist, folder, band_probes=None):
    """Band and amplitude codes of this die from the tester's measurements at 27 C and 1.8 V.

    band_probes, a dict, receives the first two tester frequencies (at trim.PROBE_AMPLITUDE) by band code.
    """
    at_trim = sim.header_at(header, TRIM_TEMPERATURE, TRIM_VDD)
    runs = iter(range(1000))

    def measure(codes):
        round_ = next(runs)
        points = {f"trim{round_}_band{band}_amp{amp}": (band, amp, trim.TUNE_POINT_V) for band, amp in codes}
        found = run_all(points, at_trim, netlist, folder)
        if band_probes is not None and round_ == 0:
            band_probes.update({band: found[name]["frequency"] for name, (band, _, _) in points.items()})
        return [found[name] for name in points]

    return trim.trim_codes(measure)


def lock_runs(header_text, netlist, folder, band, amp, tune):
    """The die at a trial lock point and 50 mV either side of it."""
    points = {"lock": tune, "lock_up": tune + LOCK_STEP_V, "lock_down": tune - LOCK_STEP_V}
    return run_all({name: (band, amp, value) for name, value in points.items()}, header_text, netlist, folder)


def find_lock(header_text, netlist, folder, band, amp, curve):
    """Lock point from the tune points, confirmed by a run within LOCK_TOLERANCE_HZ; its runs and local slope."""
    tune = lock.lock_point(curve, trim.TARGET_FREQUENCY_HZ)
    for _ in range(LOCK_ROUNDS):
        found = lock_runs(header_text, netlist, folder, band, amp, tune)
        slope = lock.central_slope(found["lock_up"]["frequency"], found["lock_down"]["frequency"], LOCK_STEP_V)
        error = found["lock"]["frequency"] - trim.TARGET_FREQUENCY_HZ
        if abs(error) <= LOCK_TOLERANCE_HZ:
            return tune, found, slope
        tune = lock.refined(tune, found["lock"]["frequency"], slope, trim.TARGET_FREQUENCY_HZ)
    raise lock.LockError(f"the lock point was not confirmed within {LOCK_TOLERANCE_HZ / 1e6:g} MHz "
                         f"in {LOCK_ROUNDS} rounds (last error {error / 1e6:.3g} MHz)")


# what a bench of the trimmed die reports as a failed simulation or measurement
ERRORS = (sim.SimulationError, post.BenchError, waves.WaveError, trim.TrimError, phasenoise.NoiseError,
          lock.LockError, KeyError)


@dataclasses.dataclass
class Die:
    """The trimmed die at the corner, and at its lock point."""
    band: int
    amp: int
    header: str
    tune_points: dict
    tune: float
    running: dict
    kvco_lock: float
    operating: str
    tail: float
    shares: dict
    biases: dict
    noise: dict


def trimmed_die(header, netlist, folder, summary=False):
    """Trim the die, run it at the tune points, find its lock point and estimate its noise there."""
    band, amp = trim_die(header, netlist, folder)
    at_corner = sim.header_at(header)
    found = run_all({name: (band, amp, tune) for name, tune in TUNE_POINTS.items()}, at_corner, netlist, folder)

    # where the die runs: the vtune that makes 2.4 GHz, and every noise figure taken there
    curve = [(TUNE_POINTS[name], point["frequency"]) for name, point in found.items()]
    tune, at_lock, kvco_lock = find_lock(at_corner, netlist, folder, band, amp, curve)
    running = at_lock["lock"]
    operating = parameters(band, amp, tune)
    tail = phasenoise.tail_current(at_corner, netlist, folder, operating)
    shares, biases = sensitivities(at_corner, netlist, folder, band, amp, tune, tail)
    noise = phasenoise.estimate(at_corner, netlist, folder, operating, running["frequency"], running["tank_swing"],
                                shares, summary)
    return Die(band, amp, at_corner, found, tune, running, kvco_lock, operating, tail, shares, biases, noise)


def main():
    header, netlist, folder = sim.environment_paths()
    try:
        die = trimmed_die(header, netlist, folder)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    band, amp, found, running = die.band, die.amp, die.tune_points, die.running
    kvco = (found["f_vt1v3_ghz"]["frequency"] - found["f_vt0v5_ghz"]["frequency"]) / 0.8
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    for name in TUNE_POINTS:
        print(f"{name} = {found[name]['frequency'] / 1e9:.6g}")
    # distance from each tune end to the target, positive where the end reaches past it
    print(f"reach_low_mhz = {(trim.TARGET_FREQUENCY_HZ - found['f_vt0v3_ghz']['frequency']) / 1e6:.6g}")
    print(f"reach_high_mhz = {(found['f_vt1v5_ghz']['frequency'] - trim.TARGET_FREQUENCY_HZ) / 1e6:.6g}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.6g}")
    print(f"vtune_lock_v = {die.tune:.6g}")
    print(f"f_lock_ghz = {running['frequency'] / 1e9:.7g}")
    print(f"kvco_lock_mhz_per_v = {die.kvco_lock / 1e6:.6g}")
    print(f"swing_pk_v = {running['swing']:.6g}")
    print(f"tank_swing_pk_v = {running['tank_swing']:.6g}")
    print(f"idd_ma = {running['supply_current'] * 1e3:.6g}")
    print(f"tail_ma = {die.tail * 1e3:.6g}")
    print(f"swing_fm_khz_per_ua = {-die.shares['k_tail'] * 1e-9:.6g}")
    for node, value in die.biases.items():
        print(f"{node}_v = {value:.6g}")
    for name, value in die.noise.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
