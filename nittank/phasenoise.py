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
    found = re.search(r"(?ms)^\.subckt nittank ([^\n]*)\n(.*?)^\.ends nittank", top_text)
    instance = re.search(r"(?m)^xdut ([^\n]*) nittank$", deck_text)
    if not found or not instance:
        raise NoiseError("no subcircuit nittank or no instance xdut to flatten")
    ports, nodes = found[1].split(), instance[1].split()
    if len(ports) != len(nodes):
        raise NoiseError("xdut and nittank have different port counts")
    mapping = dict(zip(ports, nodes))
    body = found[2].replace("\n+", " ")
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


def _deck(header_text, netlist, parameters, control, shorted=True, weights=""):
    replacements = [(r"^\.param b0=.*$", f".param {parameters}")]
    if weights:
        replacements.append((r"^\.param k_high=.*$", f".param {weights}"))
    if not shorted:
        replacements.append((r"^(cshort|vshort|hsense) .*$", ""))
    text = sim.deck("noise.sp", header_text, netlist, replacements)
    return flattened(text) + f"\n.control\n{control}\n.endc\n.end\n"


def tank_deck(header_text, netlist, parameters, control):
    """The noise deck without its AC short, for the tank's impedance with the given control lines."""
    return _deck(header_text, netlist, parameters, control, shorted=False)


def estimate(header_text, netlist, folder, parameters, f0_hz, tank_swing_v, sensitivities):
    """sensitivities: -df/dV of each gate group's bias in Hz/V, keys k_high and k_low."""
    temperature = float(re.search(r"(?m)^\.temp\s+(\S+)", header_text)[1])

    # tank with the pair off
    sweep = f"ac lin 801 {0.8 * f0_hz:.6g} {1.2 * f0_hz:.6g}\nset wr_singlescale\nwrdata noise_tank.txt 2*v(tp,tn)"
    sim.run(tank_deck(header_text, netlist, parameters + " enable=0", sweep), "noise_tank", folder)
    table = post.read_table(folder / "noise_tank.txt", 3)
    f_res, r_p, loaded_q = resonance(table[:, 0], table[:, 1] + 1j * table[:, 2])

    # active noise current into the shorted tank at f0, and the varactor gates' noise as FM at the offset
    outputs = ((f0_hz, "sense"), (OFFSET_HZ, "fm"))
    weights = f"k_high={sensitivities['k_high']:.6g} k_low={sensitivities['k_low']:.6g}"
    densities = []
    for index, (frequency, node) in enumerate(outputs):
        control = f"noise v({node}) vtune lin 1 {frequency:.6g} {frequency:.6g}\nsetplot noise1\nprint onoise_spectrum"
        log = sim.run(_deck(header_text, netlist, parameters + " enable=1", control, weights=weights), f"noise_{index}", folder)
        found = re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise NoiseError(f"noise run {index} printed no onoise_spectrum")
        densities.append(float(found[0]))
    current_noise, frequency_noise = densities

    noise_factor = current_noise**2 * r_p / (4 * BOLTZMANN * (temperature + 273.15))
    signal = tank_swing_v**2 / (2 * r_p)
    leeson = leeson_dbc(noise_factor, temperature, signal, f0_hz, loaded_q)
    fm = fm_dbc(1.0, frequency_noise)
    return {
        "pn_1mhz_dbc": add_dbc(leeson, fm),
        "pn_leeson_dbc": leeson,
        "pn_varactor_fm_dbc": fm,
        "noise_factor": noise_factor,
        "loaded_q": loaded_q,
        "rp_ohm": r_p,
        "f_tank_ghz": f_res / 1e9,
        "k_high_mhz_per_v": sensitivities["k_high"] / 1e6,
        "k_low_mhz_per_v": sensitivities["k_low"] / 1e6,
        "fm_noise_hz_rthz": frequency_noise,
    }
