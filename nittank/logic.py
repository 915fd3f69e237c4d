"""Logic benches for ctrl: the reset test in Icarus, and ctrl in Icarus through d_cosim around the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post, quadrature, sim, waves
from .model import OSDI

ROOT = sim.ROOT
RTL = ROOT / "rtl" / "ctrl.sv"
UNKNOWN_OUTPUTS = re.compile(r"^unknown_outputs = (\d+)$", re.M)
# start-up limit, enable to 90 % of the final swing
STARTUP_LIMIT = 200e-9
DEAD_SWING = 0.05
SETTLE = 10e-9
# Q's lag on I, from 90 degrees
LO_PHASE_TOLERANCE_DEG = 2


class LogicError(RuntimeError):
    """A logic bench failed to build, run or print its figure."""


def run_tool(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} cannot run: {error}") from None
    return done.returncode, done.stdout + done.stderr


def build(top, sources, folder, log):
    """Compile the sources with iverilog into folder/<top>.vvp, writing the compiler's output to log."""
    image = folder / f"{top}.vvp"
    code, output = run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)], folder)
    log.write_text(output)
    if code != 0:
        raise LogicError(f"iverilog failed on {top} (exit code {code}); see {log}")
    return image


def reset_test(folder):
    """Bits of ctrl's outputs left x or z after every input code, counted from an all-x power-up."""
    folder = Path(folder).resolve()
    if not folder.is_dir():
        raise LogicError(f"{folder} is not a folder")
    log = folder / "reset.log"
    image = build("ctrl_reset_tb", [RTL, ROOT / "benches" / "ctrl_reset_tb.sv"], folder, log)
    code, output = run_tool(["vvp", "-n", str(image)], folder)
    log.write_text(log.read_text() + output)
    if code != 0:
        raise LogicError(f"vvp failed on {image.name} (exit code {code}); see {log}")
    found = UNKNOWN_OUTPUTS.findall(output)
    if len(found) != 1:
        raise LogicError(f"{image.name} printed {len(found)} unknown_outputs lines, expected one")
    return int(found[0])


class Segment:
    """One step of the stimulus: codes held for a time, judged over the last SETTLE seconds."""

    def __init__(self, kind, length, en, band, amp, lo_en=1):
        self.kind, self.length, self.en, self.band, self.amp, self.lo_en = kind, length, en, band, amp, lo_en

    @property
    def stimulus(self):
        return self.lo_en << 8 | self.amp << 5 | self.band << 1 | self.en

    @property
    def lo_on(self):
        return self.en & self.lo_en

    @property
    def drive(self):
        """ctrl's drives as the deck's word: sw, swb, dac_on, dac_onb, tail_en, tail_enb, lo_on, lo_onb
        from bit 0 up."""
        return (self.band | (~self.band & 0xF) << 4 | self.amp << 8 | (~self.amp & 0x7) << 11
                | self.en << 14 | (1 - self.en) << 15 | self.lo_on << 16 | (1 - self.lo_on) << 17)


def sequence():
    steps = [Segment("off", 30e-9, 0, 8, 4, lo_en=0), Segment("start", 60e-9, 1, 8, 4)]
    steps += [Segment("band", 20e-9, 1, band, 4) for band in range(16)]
    steps += [Segment("amp", 30e-9, 1, 8, amp) for amp in range(8)]
    steps += [Segment("lo_off", 30e-9, 1, 8, 4, lo_en=0), Segment("lo_on", 30e-9, 1, 8, 4)]
    steps += [Segment("off", 40e-9, 0, 8, 4)]
    return steps


def lo_errors(index, step, time, vdiff, in_phase, quadrature_phase, window):
    """No LO unless en and lo_en are both high; then I and Q at half the oscillator's frequency, Q a
    quarter period behind I."""
    swings = (waves.swing(time, in_phase, *window), waves.swing(time, quadrature_phase, *window))
    if not step.lo_on:
        if max(swings) > DEAD_SWING:
            return [f"step {index}: LO swings {max(swings):.3f} V with en={step.en} and lo_en={step.lo_en}"]
        return []
    try:
        frequency, _ = waves.live_frequency(time, vdiff, *window)
        found = quadrature.figures(time, vdiff, in_phase, quadrature_phase, frequency, *window)
    except waves.WaveError as error:
        return [f"step {index}: no LO with en and lo_en high ({error})"]
    if abs(found["phase_error_deg"]) > LO_PHASE_TOLERANCE_DEG:
        return [f"step {index}: Q trails I by {90 + found['phase_error_deg']:.2f} degrees, not 90"]
    return []


def vector_file(steps):
    lines, time = [], 0.0
    for step in steps:
        bits = " ".join(f"{(step.stimulus >> bit) & 1}s" for bit in range(8, -1, -1))
        lines.append(f"{time:.4e} {bits}")
        time += step.length
    return "\n".join(lines) + "\n", time


def cosim_bench(folder):
    """Errors of ctrl driving the model: drives, band order, amplitude order, enable and start-up."""
    folder = Path(folder).resolve()
    if not OSDI.is_file():
        raise LogicError(f"{OSDI} is missing: run make build")
    build("ctrl_cosim", [RTL, ROOT / "benches" / "ctrl_cosim.sv"], folder, folder / "cosim_build.log")
    steps = sequence()
    text, stop = vector_file(steps)
    (folder / "logic_codes.txt").write_text(text)
    deck = sim.filled("logic.sp", [(".tran 10p 1u 0 10p", f".tran 10p {stop:.4g} 0 10p"),
                                   ("../build/model/nittank.osdi", str(OSDI))])
    log = sim.run(deck, "logic", folder)
    if "mismatched" in log or "Unable to open" in log:
        raise LogicError("d_cosim did not connect ctrl's vectors; see logic.log")
    time, values = post.transient(folder / "logic.txt", 5)
    vdiff, word, in_phase, quadrature_phase = values.T

    errors, figures, start, previous = [], {}, 0.0, None
    for index, step in enumerate(steps):
        end = start + step.length
        window = (end - SETTLE, end)
        inside = (time >= window[0]) & (time <= window[1])
        words = np.unique(np.round(word[inside]))
        if len(words) != 1 or int(words[0]) != step.drive:
            errors.append(f"step {index}: drives read {words.astype(int).tolist()}, expected {step.drive}")
        amplitude = waves.swing(time, vdiff, *window)
        errors += lo_errors(index, step, time, vdiff, in_phase, quadrature_phase, window)

        if step.kind == "off" and amplitude > DEAD_SWING:
            errors.append(f"step {index}: swing {amplitude:.3f} V with en low")
        if step.kind == "start":
            part = (time >= start) & (time <= end)
            try:
                delay, _ = waves.settling_time(time[part], vdiff[part], start, SETTLE)
            except waves.WaveError as error:
                errors.append(f"step {index}: no start-up after en rose ({error})")
            else:
                figures["t90_ns"] = delay * 1e9
                if delay > STARTUP_LIMIT:
                    errors.append(f"step {index}: t90 {delay * 1e9:.1f} ns after en rose")
        if step.kind == "band":
            try:
                value, _ = waves.live_frequency(time, vdiff, *window)
            except waves.WaveError as error:
                errors.append(f"step {index}: band {step.band} has no frequency ({error})")
                value = None
            if value is not None and previous is not None and step.band > 0 and not value < previous:
                errors.append(f"step {index}: band {step.band} at {value / 1e9:.4f} GHz, not below band {step.band - 1}")
            previous = value
            if step.band in (0, 15) and value is not None:
                figures[f"f_band{step.band}_ghz"] = value / 1e9
        if step.kind == "amp":
            if step.amp > 0 and not amplitude > previous:
                errors.append(f"step {index}: amplitude {step.amp} swings {amplitude:.3f} V, not above code {step.amp - 1}")
            previous = amplitude
            if step.amp in (0, 7):
                figures[f"swing_amp{step.amp}_v"] = amplitude
        start = end
    return errors, figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("error: SIGNOFF_DIR is not set: this command runs under signoff", file=sys.stderr)
        return 1
    try:
        unknown = reset_test(folder)
        errors, figures = cosim_bench(folder)
    except (LogicError, sim.SimulationError, post.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"# {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"errors = {len(errors)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
