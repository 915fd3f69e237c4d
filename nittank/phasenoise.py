"""Phase-noise estimate by Leeson's relation, plus the FM noise of the varactor gate bias.

ngspice has no periodic noise analysis, so this is an estimate: the noise factor comes from .noise at
the balanced operating point with the tank AC-shorted, the loaded Q and R_p from an .ac of the tank
with the pair off, and the signal power from the measured tank swing.
"""

import math
import re

import numpy as np

from . import post, sim

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6


class NoiseError(RuntimeError):
    """A noise figure could not be formed."""


def leeson_dbc(noise_factor, temperature_c, signal_w, f0_hz, loaded_q, offset_hz=OFFSET_HZ):
    kt = BOLTZMANN * (temperature_c + 273.15)
    return 10 * math.log10(2 * noise_factor * kt / signal_w * (f0_hz / (2 * loaded_q * offset_hz)) ** 2)


def fm_dbc(kvco_hz_per_v, noise_v_rthz, offset_hz=OFFSET_HZ):
    """Single-sideband phase noise from a voltage noise on the tuning characteristic."""
    return 10 * math.log10((kvco_hz_per_v * noise_v_rthz) ** 2 / (2 * offset_hz**2))


def add_dbc(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def resonance(frequency, impedance):
    """Peak |Z| and its frequency, and Q from the -3 dB bandwidth, by interpolation."""
    magnitude = np.abs(impedance)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise NoiseError("the tank's resonance lies outside the sweep")
    half = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    if len(below) == 0 or len(above) == 0:
        raise NoiseError("the sweep does not reach the -3 dB points")
    low, high = below[-1], peak + above[0]
    f_low = np.interp(half, magnitude[low:low + 2], frequency[low:low + 2])
    f_high = np.interp(half, magnitude[high - 1:high + 1][::-1], frequency[high - 1:high + 1][::-1])
    return frequency[peak], magnitude[peak], frequency[peak] / (f_high - f_low)


def flatten_top(deck_text, top_text):
    """Put the body of subcircuit nittank in place of the instance xdut, so its inner nodes are the deck's."""
    deck_text, top_text = (re.sub(r"\n\+", " ", text) for text in (deck_text, top_text))
    found = re.search(r"(?ms)^\.subckt nittank ([^\n]*)\n(.*?)^\.ends nittank", top_text)
    instance = re.search(r"(?m)^xdut ([^\n]*) nittank$", deck_text)
    if not found or not instance:
        raise NoiseError("no subcircuit nittank or no instance xdut to flatten")
    ports, nodes = found[1].split(), instance[1].split()
    if len(ports) != len(nodes):
        raise NoiseError("xdut and nittank have different port counts")
    mapping = dict(zip(ports, nodes))
    body = found[2]
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        lines.append(" ".join([words[0]] + [mapping.get(word, word) for word in words[1:-1]] + [words[-1]]))
    return deck_text[:instance.start()] + "\n".join(lines) + deck_text[instance.end():]


def flattened(deck_text):
    """The deck with the macro's top level, blocks/nittank.spice, flattened into it."""
    return flatten_top(deck_text, (sim.ROOT / "blocks" / "nittank.spice").read_text())


def sense_tail(deck_text):
    """A flattened deck with the tail mirror's output moved onto tail_mirror behind vtailsense, a 0 V source
    from the core's tail port, so that the tail current is a branch that .noise and print can name."""
    # the flattened instance, not the line inside .subckt nittank, which keeps vss by name
    text, count = re.subn(r"(?m)^xtail tail (.* 0 tail)$", r"xtail tail_mirror \1", deck_text)
    if count != 1:
        raise NoiseError("no flattened instance xtail on node tail to sense")
    return text.replace("\n.control", "\nvtailsense tail tail_mirror 0\n.control", 1) if "\n.control" in text \
        else text + "\nvtailsense tail tail_mirror 0\n"


def _deck(header_text, netlist, parameters, control, shorted=True, weights=""):
    replacements = [(r"^\.param b0=.*$", f".param {parameters}")]
    if weights:
        replacements.append((r"^\.param k_high=.*$", f".param {weights}"))
    if not shorted:
        replacements.append((r"^(cshort|vshort|hsense) .*$", ""))
    text = sim.deck("noise.sp", header_text, netlist, replacements)
    return sense_tail(flattened(text)) + f"\n.control\n{control}\n.endc\n.end\n"


def tank_deck(header_text, netlist, parameters, control):
    """The noise deck without its AC short, for the tank's impedance with the given control lines."""
    return _deck(header_text, netlist, parameters, control, shorted=False)


def tail_current(header_text, netlist, folder, parameters, name="tail_op"):
    """The tail current at the balanced operating point, in A."""
    log = sim.run(_deck(header_text, netlist, parameters + " enable=1", "op\nprint i(vtailsense)"), name, folder)
    found = re.findall(r"(?m)^i\(vtailsense\)\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise NoiseError(f"{name} printed no tail current")
    current = float(found[0])
    if not current > 0:
        raise NoiseError(f"{name}: the tail current reads {current:g} A")
    return current


def contributions(path):
    """Each device's noise density at the output, from a per-device summary ('print all' after .noise with
    one point per summary): transistors as m.PATH, resistors as r.PATH with their generators summed in power."""
    if not path.is_file():
        raise NoiseError(f"{path}: the noise run wrote no summary")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"onoise[._](\S+) = (\S+)$", line.strip())
        if not match or match[1] == "spectrum":
            continue
        name, value = match[1], float(match[2])
        if name.startswith("m."):
            if re.search(r"\.msky130_fd_pr__\w+$", name):
                found[name] = found.get(name, 0.0) + value**2
        elif name.startswith("r.") and not name.endswith("_thermal"):
            if re.search(r"\.(rbody|rhead)$", name) or name.count(".") == 2:
                device = re.sub(r"\.(rbody|rhead)$", "", name)
                found[device] = found.get(device, 0.0) + value**2
    if not found:
        raise NoiseError(f"{path}: no device noise in the summary")
    return {name: math.sqrt(power) for name, power in found.items()}


def noise_density(header_text, netlist, folder, parameters, weights, output, frequency, name, summary=False):
    """Output noise density of one node at one frequency at the balanced operating point."""
    table = f"{name}_devices.txt"
    control = (f"noise v({output}) vtune lin 1 {frequency:.6g} {frequency:.6g}{' 1' if summary else ''}\n"
               f"setplot noise1\nprint onoise_spectrum" + (f"\nprint all > {table}" if summary else ""))
    log = sim.run(_deck(header_text, netlist, parameters + " enable=1", control, weights=weights), name, folder)
    found = re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise NoiseError(f"{name} printed no onoise_spectrum")
    return float(found[0])


def weights(sensitivities):
    """The noise deck's .param line for the FM outputs' weights."""
    return " ".join(f"{key}={sensitivities[key]:.6g}" for key in ("k_high", "k_low", "k_tail"))


def estimate(header_text, netlist, folder, parameters, f0_hz, tank_swing_v, sensitivities, summary=False):
    """sensitivities: -df/dV of each gate group's bias in Hz/V (k_high, k_low) and -df/dI of the tail
    current in Hz/A (k_tail), each at the operating point that parameters give."""
    temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", header_text)[1])

    # tank with the pair off
    sweep = f"ac lin 801 {0.8 * f0_hz:.6g} {1.2 * f0_hz:.6g}\nset wr_singlescale\nwrdata noise_tank.txt 2*v(tp,tn)"
    sim.run(tank_deck(header_text, netlist, parameters + " enable=0", sweep), "noise_tank", folder)
    table = post.read_table(folder / "noise_tank.txt", 3)
    f_res, r_p, loaded_q = resonance(table[:, 0], table[:, 1] + 1j * table[:, 2])

    # active noise current into the shorted tank at f0; the gates' noise as FM; the tail current's noise
    # at the offset; and both FM paths in one output, so that any correlation between them counts
    runs = {"noise_tank_current": ("sense", f0_hz), "noise_gate_fm": ("fm", OFFSET_HZ),
            "noise_tail": ("tail_noise", OFFSET_HZ), "noise_fm": ("fm_total", OFFSET_HZ)}
    density = {name: noise_density(header_text, netlist, folder, parameters, weights(sensitivities), output, frequency,
                                   name, summary)
               for name, (output, frequency) in runs.items()}

    noise_factor = density["noise_tank_current"]**2 * r_p / (4 * BOLTZMANN * (temperature + 273.15))
    signal = tank_swing_v**2 / (2 * r_p)
    leeson = leeson_dbc(noise_factor, temperature, signal, f0_hz, loaded_q)
    fm = fm_dbc(1.0, density["noise_fm"])
    return {
        "pn_1mhz_dbc": add_dbc(leeson, fm),
        "pn_leeson_dbc": leeson,
        "pn_varactor_fm_dbc": fm,
        "pn_gate_fm_dbc": fm_dbc(1.0, density["noise_gate_fm"]),
        "pn_swing_fm_dbc": fm_dbc(sensitivities["k_tail"], density["noise_tail"]),
        "tail_noise_na_rthz": density["noise_tail"] * 1e9,
        "noise_factor": noise_factor,
        "loaded_q": loaded_q,
        "rp_ohm": r_p,
        "f_tank_ghz": f_res / 1e9,
        "k_high_mhz_per_v": sensitivities["k_high"] / 1e6,
        "k_low_mhz_per_v": sensitivities["k_low"] / 1e6,
        "fm_noise_hz_rthz": density["noise_fm"],
    }
