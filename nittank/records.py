"""Command benches for the recorded runs: frequency against tune voltage, and thin-oxide stress."""

import argparse
import os
import re
import sys

import numpy as np

from . import post, sim, trimbench, waves

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")


def tune_sweep(header_text, netlist, folder, vdd, band=7, amp=4):
    tunes = [round(index * 0.1, 3) for index in range(int(vdd / 0.1 + 1e-9) + 1)]
    if tunes[-1] < vdd - 1e-9:
        tunes.append(vdd)
    points = {f"tune{index:02d}": (band, amp, tune) for index, tune in enumerate(tunes)}
    found = trimbench.run_all(points, header_text, netlist, folder)
    previous = None
    inside = []  # slopes of the steps that lie within 0.3 to 1.5 V
    for name, (_, _, tune) in points.items():
        frequency = found[name]["frequency"]
        text = ""
        if previous is not None:
            slope = (frequency - previous[1]) / (tune - previous[0])
            text = f" kvco_mhz_per_v={slope / 1e6:.4g}"
            if previous[0] >= 0.3 - 1e-9 and tune <= 1.5 + 1e-9:
                inside.append(slope)
        print(f"tune: vtune_v={tune:.2f} f_ghz={frequency / 1e9:.5f} swing_pk_v={found[name]['swing']:.4f}{text}")
        previous = (tune, frequency)
    print(f"kvco_min_mhz_per_v = {min(inside) / 1e6:.6g}")
    print(f"kvco_max_mhz_per_v = {max(inside) / 1e6:.6g}")


def subcircuits(text):
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text.replace("\n+", " ")):
        ports = [word for word in match[2].split() if "=" not in word]
        found[match[1].lower()] = (ports, match[3])
    return found


def devices(library, name, nodes, path):
    """Every thin-oxide MOS below subcircuit name, with its d g s b as the deck's node names."""
    ports, body = library[name]
    mapping = dict(zip(ports, nodes))
    for line in body.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x"):
            continue
        instance, *connections, model = words
        connections = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in connections]
        if MOS.match(model.lower()):
            yield f"{path}.{instance}", model, connections
        elif model.lower() in library:
            yield from devices(library, model.lower(), connections, f"{path}.{instance}")


def stress(header_text, netlist, folder, vdd):
    library = subcircuits(netlist.read_text() + "\n" + sim.upper_levels())
    deck_nodes = "vdd 0 iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn".split()
    every = list(devices(library, "nittank", deck_nodes, "xdut"))
    # ngspice cannot save the standard cells' inner nodes (a_27_47#); those gates run between the rails
    found = [device for device in every if not any("#" in node for node in device[2])]
    print(f"devices_skipped = {len(every) - len(found)}")
    nodes = sorted({node for _, _, connections in found for node in connections if node != "0"})
    print(f"devices = {len(found)}")
    for tune in (0.0, vdd):
        name = f"stress_vt{tune:.2f}".replace(".", "v")
        text = sim.deck("trim.sp", header_text, netlist, [
            (r"^\.param b0=.*$", f".param {trimbench.parameters(0, 7, tune)}"),
            (r"^\.save .*$", ".save " + " ".join(f"v({node})" for node in nodes)),
            (r"^wrdata trim\.txt.*$", f"wrdata {name}.txt " + " ".join(f"v({node})" for node in nodes)),
        ])
        sim.run(text, name, folder)
        data = post.read_table(folder / f"{name}.txt", len(nodes) + 1)
        keep = data[:, 0] >= trimbench.WINDOW[0]
        wave = {node: data[keep, index + 1] for index, node in enumerate(nodes)}
        wave["0"] = np.zeros(keep.sum())
        worst = {}
        for instance, model, (drain, gate, source, body) in found:
            pairs = {"gate-source": (gate, source), "gate-drain": (gate, drain), "gate-body": (gate, body),
                     "drain-body": (drain, body), "source-body": (source, body), "drain-source": (drain, source)}
            for kind, (a, b) in pairs.items():
                peak = float(np.max(np.abs(wave[a] - wave[b])))
                if peak > worst.get(kind, (0, ""))[0]:
                    worst[kind] = (peak, instance)
        for kind, (peak, instance) in worst.items():
            print(f"stress: vtune_v={tune:.2f} {kind} peak_v={peak:.4f} at {instance}")
        print(f"peak_{name}_v = {max(peak for peak, _ in worst.values()):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["tune-sweep", "stress"])
    options = parser.parse_args(argv)
    header, netlist, folder = sim.environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if options.record == "tune-sweep":
            tune_sweep(sim.header_at(header), netlist, folder, vdd)
        else:
            stress(sim.header_at(header), netlist, folder, vdd)
    except (sim.SimulationError, post.BenchError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
