"""Startup bench: the oscillator from enable with a stated imbalance on the tank capacitance and nothing else."""

import argparse
import re
import sys

from . import post, sim, waves

ENABLE_AT = 1e-9
FINAL_WINDOW = 100e-9
NODE = re.compile(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def initial_state(log, imbalance):
    """.ic cards for every node of the operating point, with the imbalance split across tp and tn."""
    nodes = {name: float(value) for name, value in NODE.findall(log) if "#" not in name and not name.startswith("m.")}
    for node in ("xdut.tp", "xdut.tn"):
        if node not in nodes:
            raise sim.SimulationError(f"the operating point has no node {node}")
    nodes["xdut.tp"] += imbalance / 2
    nodes["xdut.tn"] -= imbalance / 2
    return "\n".join(f".ic v({name})={value!r}" for name, value in sorted(nodes.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--imbalance", type=float, default=1e-3, help="volts across the tank capacitance at t = 0")
    parser.add_argument("--tag", default="startup")
    options = parser.parse_args(argv)
    header, netlist, folder = sim.environment_paths()
    text = sim.header_at(header)
    try:
        operating = sim.deck("startup.sp", text, netlist, [
            (r"^\.tran .*$", ""),
            (r"^\.save .*$", ""),
            (r"(?s)^\.control$.*?^\.endc$", ".control\nop\nprint all\n.endc"),
        ])
        state = initial_state(sim.run(operating, f"{options.tag}_op", folder), options.imbalance)
        (folder / f"{options.tag}_ic.inc").write_text(state + "\n")
        transient = sim.deck("startup.sp", text, netlist, [
            (r"^(\.tran .*)$", rf".include {options.tag}_ic.inc\n\1 uic"),
            (r"^wrdata startup\.txt", f"wrdata {options.tag}.txt"),
        ])
        sim.run(transient, options.tag, folder)
        time, values = post.transient(folder / f"{options.tag}.txt", 5)
        output, tank, current_p, current_n = values.T
        t90, final = waves.settling_time(time, output, ENABLE_AT, FINAL_WINDOW)
        # growth between ten times the start and a third of the final swing, where the pair is still linear
        tau = waves.growth_time_constant(time, output, 10 * abs(output[0]) + 1e-4, final / 3)
    except (sim.SimulationError, post.BenchError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # both half windings run from tp towards tn, so their mean is the differential current
    print(f"imbalance_mv = {tank[0] * 1e3:.6g}")
    print(f"il_diff_t0_ua = {(current_p[0] + current_n[0]) / 2 * 1e6:.6g}")
    print(f"t90_ns = {t90 * 1e9:.6g}")
    print(f"swing_pk_v = {final:.6g}")
    print(f"growth_tau_ns = {tau * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
