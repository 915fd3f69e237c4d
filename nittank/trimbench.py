"""Trim bench: trim a die at 27 C and 1.8 V, then measure it at the corner with the codes held."""

import concurrent.futures
import os
import sys

import numpy as np

from . import phasenoise, post, sim, trim, waves

TRIM_TEMPERATURE = 27
TRIM_VDD = 1.8
WINDOW = (20e-9, 30e-9)
TUNE_POINTS = {"f_vt0v3_ghz": 0.3, "f_vt1v5_ghz": 1.5, "f_vt0v5_ghz": 0.5, "f_vt1v3_ghz": 1.3, "f_vt0v9_ghz": 0.9}
WORKERS = 2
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
    time, values = post.transient(folder / f"{name}.txt", 4)
    output, supply, tank = values.T
    frequency, swing = waves.live_frequency(time, output, *WINDOW)
    return {
        "frequency": frequency,
        "swing": swing,
        "tank_swing": waves.swing(time, tank, *WINDOW),
        "supply_current": -waves.mean_over_cycles(time, supply, output, *WINDOW),
    }


def bias_shift(name, header_text, netlist, folder, band, amp, tune, node, current):
    """Frequency and bias voltage with a bench current into one varactor bias.

    The top level is flattened into the deck, so the bias is a node that a source can reach.
    """
    text = deck(header_text, netlist, band, amp, tune, [(r"^\.save .*$", f".save v(outp) v(outn) v(xdut.{node})"),
                                                         (r"^wrdata trim\.txt.*$", f"wrdata {name}.txt v(outp)-v(outn) v({node})")])
    text = phasenoise.flattened(text).replace("xdut.", "")
    text = text.replace("\n.control", f"\nishift 0 {node} dc {current:g}\n.control", 1)
    sim.run(text, name, folder)
    time, values = post.transient(folder / f"{name}.txt", 3)
    output, bias = values.T
    frequency, _ = waves.live_frequency(time, output, *WINDOW)
    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    return frequency, float(np.mean(bias[keep]))


def bias_sensitivities(header_text, netlist, folder, band, amp, tune):
    """Each gate group's share of Kvco, as -df/dV of its bias, from a push and a pull of the bias, and each bias."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {(key, sign): pool.submit(bias_shift, f"shift_{key}_{'up' if sign > 0 else 'down'}", header_text, netlist,
                                         folder, band, amp, tune, node, sign * BIAS_SHIFT_A)
                for key, node in BIASES.items() for sign in (1, -1)}
        runs = {case: future.result() for case, future in runs.items()}
    shares, biases = {}, {}
    for key, node in BIASES.items():
        (f_up, v_up), (f_down, v_down) = runs[(key, 1)], runs[(key, -1)]
        if not v_up - v_down > 1e-3:
            raise post.BenchError(f"the bench current moved {node} by only {(v_up - v_down) * 1e3:.3g} mV")
        shares[key] = -(f_up - f_down) / (v_up - v_down)
        biases[node] = (v_up + v_down) / 2
    return shares, biases


def run_all(points, header_text, netlist, folder):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(measure, name, header_text, netlist, folder, *point) for name, point in points.items()}
        return {name: future.result() for name, future in futures.items()}


def trim_die(header, netlist, folder, band_probes=None):
    """Band and amplitude codes of this die from the tester's four measurements at 27 C and 1.8 V.

    band_probes, a dict, receives the two tester frequencies by band code.
    """
    at_trim = sim.header_at(header, TRIM_TEMPERATURE, TRIM_VDD)

    # band code from two tester frequencies
    probes = {f"trim_band{code}": (code, 4, trim.TUNE_POINT_V) for code in trim.BAND_PROBES}
    found = run_all(probes, at_trim, netlist, folder)
    frequencies = {code: found[f"trim_band{code}"]["frequency"] for code in trim.BAND_PROBES}
    if band_probes is not None:
        band_probes.update(frequencies)
    band = trim.band_code(list(frequencies.items()))

    # amplitude code from two tester swings at that band code
    probes = {f"trim_amp{code}": (band, code, trim.TUNE_POINT_V) for code in trim.AMPLITUDE_PROBES}
    found = run_all(probes, at_trim, netlist, folder)
    return band, trim.amplitude_code([(code, found[f"trim_amp{code}"]["swing"]) for code in trim.AMPLITUDE_PROBES])


def main():
    header, netlist, folder = sim.environment_paths()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        band, amp = trim_die(header, netlist, folder)
        at_corner = sim.header_at(header)

        # the die at the corner with its codes held
        points = {name: (band, amp, tune) for name, tune in TUNE_POINTS.items()}
        points["mid"] = (band, amp, vdd / 2)
        found = run_all(points, at_corner, netlist, folder)
        mid = found["mid"]
        kvco = (found["f_vt1v3_ghz"]["frequency"] - found["f_vt0v5_ghz"]["frequency"]) / 0.8
        shares, biases = bias_sensitivities(at_corner, netlist, folder, band, amp, vdd / 2)
        noise = phasenoise.estimate(at_corner, netlist, folder, parameters(band, amp, vdd / 2), mid["frequency"],
                                    mid["tank_swing"], shares)
    except (sim.SimulationError, post.BenchError, waves.WaveError, trim.TrimError, phasenoise.NoiseError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    for name in TUNE_POINTS:
        print(f"{name} = {found[name]['frequency'] / 1e9:.6g}")
    print(f"f_mid_ghz = {mid['frequency'] / 1e9:.6g}")
    # distance from each tune end to the target, positive where the end reaches past it
    print(f"reach_low_mhz = {(trim.TARGET_FREQUENCY_HZ - found['f_vt0v3_ghz']['frequency']) / 1e6:.6g}")
    print(f"reach_high_mhz = {(found['f_vt1v5_ghz']['frequency'] - trim.TARGET_FREQUENCY_HZ) / 1e6:.6g}")
    print(f"swing_pk_v = {mid['swing']:.6g}")
    print(f"tank_swing_pk_v = {mid['tank_swing']:.6g}")
    print(f"idd_ma = {mid['supply_current'] * 1e3:.6g}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.6g}")
    for node, value in biases.items():
        print(f"{node}_v = {value:.6g}")
    for name, value in noise.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
