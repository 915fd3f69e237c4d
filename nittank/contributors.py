"""Noise contributors of the trimmed die at its lock point: each block's share of the tank noise current at f0,
of the FM term at 1 MHz and of the tail current's noise, from ngspice's per-device noise summary."""

import collections
import math
import re
import sys

from . import phasenoise, sim, trimbench

# output of each summary run, and what it is
SUMMARIES = {
    "noise_tank_current": "tank noise current at f0 (A/rtHz)",
    "noise_fm": "FM term at 1 MHz, gates and swing path (Hz/rtHz)",
    "noise_tail": "tail current at 1 MHz (A/rtHz)",
}
TOP_DEVICES = 8


def block_of(device):
    """The macro's block that holds a device of the flattened deck (m.xbias.xmn_ref1.m... gives xbias)."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[-1]


def shares(densities):
    """Each block's summed noise power and its share of the whole, largest first."""
    power = collections.defaultdict(float)
    for device, density in densities.items():
        power[block_of(device)] += density**2
    total = sum(power.values())
    if not total > 0:
        raise phasenoise.NoiseError("the summary holds no noise")
    return [(block, math.sqrt(value), value / total) for block, value in sorted(power.items(), key=lambda item: -item[1])]


def report(name, densities):
    lines = []
    for block, density, share in shares(densities):
        lines.append(f"contributor: {name} block={block} density={density:.4g} share_pct={100 * share:.2f}")
    for device, density in sorted(densities.items(), key=lambda item: -item[1])[:TOP_DEVICES]:
        lines.append(f"contributor: {name} device={device} density={density:.4g}")
    return lines


def main():
    header, netlist, folder = sim.environment_paths()
    try:
        die = trimbench.trimmed_die(header, netlist, folder, summary=True)
        tables = {name: phasenoise.contributions(folder / f"{name}_devices.txt") for name in SUMMARIES}

        # the tail's noise near 2 f0, which the switching pair turns into phase noise; the balanced
        # operating point holds no switching, so .noise cannot carry it into the estimate
        tail_2f0 = phasenoise.noise_density(die.header, netlist, folder, die.operating, phasenoise.weights(die.shares),
                                            "tail_noise", 2 * die.running["frequency"], "noise_tail_2f0")
    except trimbench.ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", die.header)[1])
    kt4 = 4 * phasenoise.BOLTZMANN * (temperature + 273.15)
    print(f"band_code = {die.band}")
    print(f"amp_code = {die.amp}")
    print(f"vtune_lock_v = {die.tune:.6g}")
    for name, value in die.noise.items():
        print(f"{name} = {value:.6g}")
    for name, what in SUMMARIES.items():
        print(f"contributor: {name} is the {what}")
        for line in report(name, tables[name]):
            print(line)
    # Rael and Abidi's tail term, (4/9) R_p i^2 / 4kT, with i the tail current's noise near 2 f0
    print(f"tail_noise_2f0_na_rthz = {tail_2f0 * 1e9:.6g}")
    print(f"noise_factor_tail_2f0_not_in_estimate = {4 / 9 * die.noise['rp_ohm'] * tail_2f0**2 / kt4:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
