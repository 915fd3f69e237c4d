"""Recorded runs of the quadrature divider: every band code, input sensitivity, and lo_en toggled."""

import argparse
import concurrent.futures
import sys

import numpy as np

from . import post, quadrature, sim, waves

WORKERS = 3
WINDOW = (30e-9, 40e-9)
AMPLITUDE_CODE = 4
SENSITIVITY_FREQUENCIES = (1.0e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9, 3.5e9, 4.0e9)
SENSITIVITY_WINDOW = (8e-9, 16e-9)
# tank drive a side, searched on a log scale between these ends
DRIVE_RANGE = (0.01, 0.8)
DRIVE_STEPS = 7
SWING_FLOOR = 0.4
# lo_en falls and rises while the oscillator runs
TOGGLE_FALL, TOGGLE_RISE, TOGGLE_STOP = 30e-9, 60e-9, 100e-9
DEAD_SWING = 0.005


def code_lines(band, amp):
    """The function bench's code drives at the given codes."""
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    bits.update({f"amp{bit}": (amp >> bit) & 1 for bit in range(3)})
    return [(rf"^v{name} {name}_drive 0 .*$", f"v{name} {name}_drive 0 {{{value}*vdd}}") for name, value in bits.items()]


def band_run(header_text, netlist, folder, band):
    name = f"lo_band{band}"
    text = sim.deck("function.sp", header_text, netlist,
                    code_lines(band, AMPLITUDE_CODE) + [(r"^wrdata function\.txt", f"wrdata {name}.txt")])
    sim.run(text, name, folder)
    time, values = post.transient(folder / f"{name}.txt", 5)
    output, _, in_phase, quadrature_phase = values.T
    frequency, swing = waves.live_frequency(time, output, *WINDOW)
    found = quadrature.figures(time, output, in_phase, quadrature_phase, frequency, *WINDOW)
    found["f_in_ghz"] = frequency / 1e9
    found["swing_pk_v"] = swing
    return found


def bands(header, netlist, folder):
    """The whole circuit at every band code, tune at mid-rail, lo_en high."""
    text = sim.header_at(header)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {band: pool.submit(band_run, text, netlist, folder, band) for band in range(16)}
        done = []
        for band, future in runs.items():
            try:
                found = future.result()
            except (sim.SimulationError, post.BenchError, waves.WaveError) as error:
                print(f"lo_band: code={band} failed: {error}")
                continue
            done.append(found)
            print(f"lo_band: code={band} f_in_ghz={found['f_in_ghz']:.4f} ratio={found['ratio']:.4f} "
                  f"phase_error_deg={found['phase_error_deg']:.3f} imbalance_db={found['amplitude_imbalance_db']:.3f} "
                  f"lo_swing_pk_v={min(found['swing_i_pk_v'], found['swing_q_pk_v']):.3f} "
                  f"clock_swing_pk_v={found['clock_swing_pk_v']:.3f}")
    failed = 16 - len(done)
    print(f"codes_failed = {failed}")
    if done:
        worst = quadrature.worst(done)
        print(f"phase_error_max_deg = {worst['phase_error_deg']:.4g}")
        print(f"imbalance_max_db = {worst['amplitude_imbalance_db']:.4g}")
        print(f"lo_swing_min_pk_v = {min(worst['swing_i_pk_v'], worst['swing_q_pk_v']):.4g}")
    return 0 if failed == 0 else 1


def divides(header_text, netlist, folder, frequency, drive):
    """The clock swing at the divider's input, and whether the divider then runs at half the clock with
    I and Q at least SWING_FLOOR."""
    name = f"lo_sense_{frequency / 1e9:g}g_{drive * 1e3:.2f}mv"
    text = sim.deck("lo_sensitivity.sp", header_text, netlist,
                    [(r"^\.param drive=.*$", f".param drive={drive:.6g} frequency={frequency:g}"),
                     (r"^wrdata lo_sensitivity\.txt", f"wrdata {name}.txt")])
    sim.run(text, name, folder)
    time, values = post.transient(folder / f"{name}.txt", 4)
    clock, in_phase, quadrature_phase = values.T
    clock_swing = waves.swing(time, clock, *SENSITIVITY_WINDOW)
    try:
        found = quadrature.figures(time, clock, in_phase, quadrature_phase, frequency, *SENSITIVITY_WINDOW)
    except waves.WaveError:
        return clock_swing, False
    return clock_swing, min(found["swing_i_pk_v"], found["swing_q_pk_v"]) >= SWING_FLOOR


def least_swing(header_text, netlist, folder, frequency):
    """Least clock swing that divides, by bisection of the tank drive on a log scale."""
    low, high = DRIVE_RANGE
    top_swing, works = divides(header_text, netlist, folder, frequency, high)
    if not works:
        return None, top_swing
    best = top_swing
    for _ in range(DRIVE_STEPS):
        middle = np.sqrt(low * high)
        swing, works = divides(header_text, netlist, folder, frequency, middle)
        if works:
            high, best = middle, swing
        else:
            low = middle
    return best, top_swing


def sensitivity(header, netlist, folder):
    text = sim.header_at(header)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {frequency: pool.submit(least_swing, text, netlist, folder, frequency) for frequency in SENSITIVITY_FREQUENCIES}
        failed = 0
        for frequency, future in runs.items():
            least, top = future.result()
            if least is None:
                print(f"sensitivity: f_in_ghz={frequency / 1e9:g} does not divide at {top:.3f} V peak differential in, "
                      f"the most this search drives")
                failed += 1
            else:
                print(f"sensitivity: f_in_ghz={frequency / 1e9:g} least_clock_swing_pk_v={least:.4f}")
    print(f"frequencies_failed = {failed}")
    return 0


def toggle(header, netlist, folder):
    """lo_en falls and rises while the oscillator runs: the LO stops and starts again, and the oscillator's
    frequency and swing with the divider off and on. The frequency still drifts as the varactor gates
    recharge (doc/design_notes.md), so the pulling is the off window's frequency against the mean of the
    on windows either side of it."""
    name = "lo_toggle"
    drive = (f"vlo_en lo_en_drive 0 pwl(0 {{vdd}} {TOGGLE_FALL:g} {{vdd}} {TOGGLE_FALL + 0.1e-9:g} 0 "
             f"{TOGGLE_RISE:g} 0 {TOGGLE_RISE + 0.1e-9:g} {{vdd}})")
    text = sim.deck("function.sp", sim.header_at(header), netlist,
                    [(r"^vlo_en lo_en_drive 0 .*$", drive), (r"^\.tran .*$", f".tran 4p {TOGGLE_STOP:g} 0 4p"),
                     (r"^wrdata function\.txt", f"wrdata {name}.txt")])
    sim.run(text, name, folder)
    time, values = post.transient(folder / f"{name}.txt", 5)
    output, supply, in_phase, quadrature_phase = values.T
    # equally spaced windows, so that a linear drift of the frequency cancels in the pulling figure
    windows = {"on": (TOGGLE_FALL - 10e-9, TOGGLE_FALL), "off": (TOGGLE_RISE - 10e-9, TOGGLE_RISE),
               "on_again": (2 * TOGGLE_RISE - TOGGLE_FALL - 10e-9, 2 * TOGGLE_RISE - TOGGLE_FALL)}
    frequency = {}
    for label, window in windows.items():
        frequency[label], swing = waves.live_frequency(time, output, *window)
        lo = max(waves.swing(time, in_phase, *window), waves.swing(time, quadrature_phase, *window))
        current = -waves.mean_over_cycles(time, supply, output, *window)
        print(f"toggle: window={label} f_ghz={frequency[label] / 1e9:.6f} swing_pk_v={swing:.4f} "
              f"lo_swing_pk_v={lo:.4f} idd_ma={current * 1e3:.3f}")
    start, final = waves.settling_time(time[time >= TOGGLE_RISE], in_phase[time >= TOGGLE_RISE], TOGGLE_RISE,
                                       10e-9, min_swing=0.2)
    found = quadrature.figures(time, output, in_phase, quadrature_phase, frequency["on_again"], *windows["on_again"])
    off_swing = max(waves.swing(time, in_phase, *windows["off"]), waves.swing(time, quadrature_phase, *windows["off"]))
    pulling = ((frequency["on"] + frequency["on_again"]) / 2 - frequency["off"]) / frequency["off"]
    print(f"pulling_on_off_ppm = {pulling * 1e6:.4g}")
    print(f"restart_ns = {start * 1e9:.4g}")
    print(f"lo_swing_off_pk_v = {off_swing:.4g}")
    print(f"lo_stopped = {int(off_swing < DEAD_SWING)}")
    print(f"phase_error_after_restart_deg = {found['phase_error_deg']:.4g}")
    return 0


COMMANDS = {"lo-bands": bands, "lo-sensitivity": sensitivity, "lo-toggle": toggle}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(COMMANDS))
    options = parser.parse_args(argv)
    header, netlist, folder = sim.environment_paths()
    try:
        return COMMANDS[options.record](header, netlist, folder)
    except (sim.SimulationError, post.BenchError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
