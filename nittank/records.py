"""Command benches for the recorded runs: tuning curve, gate-oxide stress, settling and loaded Q."""

import argparse
import concurrent.futures
import os
import re
import sys

import numpy as np

from . import phasenoise, post, sim, trim, trimbench, waves

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")


def tune_sweep(header, netlist, folder, vdd):
    """The trimmed die from vtune 0 to vdd in 0.1 V steps: each step's Kvco, and the local Kvco that a loop
    sees over 0.5 to 1.3 V with its ratio of largest to smallest."""
    band, amp = trimbench.trim_die(header, netlist, folder)
    header_text = sim.header_at(header)
    tunes = [round(index * 0.1, 3) for index in range(int(vdd / 0.1 + 1e-9) + 1)]
    if tunes[-1] < vdd - 1e-9:
        tunes.append(vdd)
    points = {f"tune{index:02d}": (band, amp, tune) for index, tune in enumerate(tunes)}
    found = trimbench.run_all(points, header_text, netlist, folder)
    previous = None
    inside, loop = [], []  # slopes of the steps within 0.3 to 1.5 V and within 0.5 to 1.3 V
    for name, (_, _, tune) in points.items():
        frequency = found[name]["frequency"]
        text = ""
        if previous is not None:
            slope = (frequency - previous[1]) / (tune - previous[0])
            text = f" kvco_mhz_per_v={slope / 1e6:.4g}"
            if previous[0] >= 0.3 - 1e-9 and tune <= 1.5 + 1e-9:
                inside.append(slope)
            if previous[0] >= 0.5 - 1e-9 and tune <= 1.3 + 1e-9:
                loop.append(slope)
        print(f"tune: vtune_v={tune:.2f} f_ghz={frequency / 1e9:.5f} swing_pk_v={found[name]['swing']:.4f}{text}")
        previous = (tune, frequency)
    if not loop or min(loop) <= 0:
        raise post.BenchError("the local Kvco over 0.5 to 1.3 V is not positive at every step")
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    print(f"kvco_min_mhz_per_v = {min(inside) / 1e6:.6g}")
    print(f"kvco_max_mhz_per_v = {max(inside) / 1e6:.6g}")
    print(f"kvco_loop_min_mhz_per_v = {min(loop) / 1e6:.6g}")
    print(f"kvco_loop_max_mhz_per_v = {max(loop) / 1e6:.6g}")
    print(f"kvco_loop_ratio = {max(loop) / min(loop):.4g}")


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


# blocks whose devices see the tank nodes or their bias; the others see only the rails
JUDGED = ("xdut.xcore.", "xdut.xtail.", "xdut.xbuffer.")


def oxide_peak(waves_by_node, drain, gate, source, body):
    """Peak voltage across the gate oxide, and what it is.

    With the channel formed the oxide sees the gate against source and drain, never the body. A
    varactor (source and drain tied) never forms a channel: its oxide sees the gate against the
    well over the channel and against source and drain over their overlap. Gate to well is the
    oxide voltage in accumulation and a bound in depletion, where part of it drops in the
    silicon; oxide_from_charge gives the channel's oxide in either.
    """
    vgs = float(np.max(np.abs(waves_by_node[gate] - waves_by_node[source])))
    vgd = float(np.max(np.abs(waves_by_node[gate] - waves_by_node[drain])))
    if drain == source:
        vgb = float(np.max(np.abs(waves_by_node[gate] - waves_by_node[body])))
        return (vgb, "vgb") if vgb >= vgs else (vgs, "vgs")
    return (vgs, "vgs") if vgs >= vgd else (vgd, "vgd")


# toxe, epsrox and BSIM4 type of the kit's thin-oxide models, the same in every bin of
# libs.tech/combined/continuous/models_fet.spice; the ff corner does not thin toxe there
GATE_OXIDES = {
    "sky130_fd_pr__nfet_01v8": (4.148e-9, 3.9, 1),
    "sky130_fd_pr__pfet_01v8": (4.23e-9, 3.9, -1),
}
VACUUM_PERMITTIVITY = 8.85418e-12  # BSIM4's EPS0


def gate_oxide(model):
    try:
        return GATE_OXIDES[model.lower()]
    except KeyError:
        raise post.BenchError(f"no gate oxide listed for {model}: add its toxe, epsrox and type") from None


def oxide_from_charge(charge, width, length, multiplier, thickness, permittivity):
    """Voltage across the oxide over the channel: gate charge over (epsrox eps0 / toxe) W L m.

    Positive when the gate is positive against the silicon below it.
    """
    values = np.asarray(charge, float)
    sizes = np.asarray([width, length, multiplier, thickness, permittivity], float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise post.BenchError("oxide from charge: the gate charge is missing or not finite")
    if not np.all(np.isfinite(sizes) & (sizes > 0)):
        raise post.BenchError(f"oxide from charge: W, L, m, toxe and epsrox must be positive, not {sizes.tolist()}")
    return values * thickness / (VACUUM_PERMITTIVITY * permittivity * width * length * multiplier)


def charge_vectors(instance, model):
    """ngspice's names for the gate charge, W, L and m of a kit device, whose subcircuit holds one M card, m<model>.

    BSIM4's qg is the intrinsic charge times m, in the sign of an nfet: ngspice adds the overlap
    charges to the gate only inside the load, so qg spans the channel alone.
    """
    device = f"@m.{instance}.m{model}".lower()
    return [f"{device}[{key}]" for key in ("qg", "w", "l", "m")]


def stress_run(name, header_text, netlist, folder, found, band, amp, tune):
    """Largest oxide voltage among the judged devices and among the rail-only ones, for one run.

    Also the judged devices' largest with each varactor's channel oxide from its gate charge, and
    each varactor's gate-to-well peak beside that oxide. A varactor has source and drain tied and
    its well on another node.
    """
    nodes = sorted({node for _, _, connections in found for node in connections if node != "0"})
    # A capacitor with its body on source and drain keeps gate to body, the voltage on its channel or
    # accumulation layer; its charge would add the work-function part, 0.37 V on an nfet at 0 V.
    varactors = [device for device in found if device[2][0] == device[2][2] != device[2][3]]
    saved = [f"v({node})" for node in nodes]
    saved += [vector for instance, model, _ in varactors for vector in charge_vectors(instance, model)]
    text = trimbench.deck(header_text, netlist, band, amp, tune, [
        (r"^\.save .*$", ".save " + " ".join(saved)),
        (r"^wrdata trim\.txt.*$", f"wrdata {name}.txt " + " ".join(saved)),
    ])
    sim.run(text, name, folder)
    data = post.read_table(folder / f"{name}.txt", len(saved) + 1)
    keep = data[:, 0] >= trimbench.WINDOW[0]
    wave = {node: data[keep, index + 1] for index, node in enumerate(nodes)}
    wave["0"] = np.zeros(keep.sum())

    # varactor channels by charge
    by_charge = {}
    for index, (instance, model, (_, gate, _, body)) in enumerate(varactors):
        column = len(nodes) + 1 + 4 * index
        charge = data[keep, column]
        width, length, multiplier = data[keep, column + 1:column + 4][0]
        thickness, permittivity, polarity = gate_oxide(model)
        # The drawn area: the model's charge spans L - 2 dlc, 6 nm longer on the 5/0.5 unit, so this reads 1 % high.
        oxide = oxide_from_charge(polarity * charge, width, length, multiplier, thickness, permittivity)
        by_charge[instance] = (float(np.max(np.abs(oxide))), float(np.max(np.abs(wave[gate] - wave[body]))))

    worst = {"judged": (0.0, "", ""), "rails": (0.0, "", ""), "judged_by_charge": (0.0, "", "")}
    for instance, model, connections in found:
        peak, kind = oxide_peak(wave, *connections)
        group = "judged" if instance.startswith(JUDGED) else "rails"
        if peak > worst[group][0]:
            worst[group] = (peak, instance, kind)
        if group != "judged":
            continue
        if instance in by_charge:
            overlap = float(np.max(np.abs(wave[connections[1]] - wave[connections[2]])))
            peak, kind = max((by_charge[instance][0], "charge"), (overlap, "vgs"))
        if peak > worst["judged_by_charge"][0]:
            worst["judged_by_charge"] = (peak, instance, kind)
    return worst, by_charge


def stress(header, netlist, folder, vdd):
    library = subcircuits(netlist.read_text() + "\n" + sim.upper_levels())
    deck_nodes = "vdd 0 iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn lo_en lo_ip lo_in lo_qp lo_qn".split()
    every = list(devices(library, "nittank", deck_nodes, "xdut"))
    # ngspice cannot save the standard cells' inner nodes (a_27_47#); those gates run between the rails
    found = [device for device in every if not any("#" in node for node in device[2])]
    print(f"devices = {len(found)}")
    print(f"devices_skipped = {len(every) - len(found)}")

    band, amp = trimbench.trim_die(header, netlist, folder)
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    at_corner = sim.header_at(header)
    cases = {f"trimmed_vt{tune:.2f}": (band, amp, tune) for tune in (0.3, vdd / 2, vdd)}
    cases.update({f"amp7_band{code}_vt{tune:.2f}": (code, 7, tune) for code in (band, 0) for tune in (0.3, vdd)})
    peaks, channels = {}, {}
    for case, (case_band, case_amp, tune) in cases.items():
        worst, by_charge = stress_run(f"stress_{case}".replace(".", "v"), at_corner, netlist, folder, found,
                                      case_band, case_amp, tune)
        for group, (peak, instance, kind) in worst.items():
            print(f"stress: case={case} band={case_band} amp={case_amp} vtune_v={tune:.2f} {group} "
                  f"peak_v={peak:.4f} {kind} at {instance}")
        for instance, (oxide, gate_to_well) in by_charge.items():
            print(f"stress: case={case} varactor at {instance} gate_to_well_v={gate_to_well:.4f} "
                  f"oxide_by_charge_v={oxide:.4f}")
        peaks[case] = worst
        channels[case] = max(oxide for oxide, _ in by_charge.values()) if by_charge else 0.0
    trimmed = [case for case in cases if case.startswith("trimmed")]
    amp7 = [case for case in cases if case.startswith("amp7")]
    print(f"oxide_trimmed_v = {max(peaks[case]['judged'][0] for case in trimmed):.6g}")
    print(f"oxide_amp7_v = {max(peaks[case]['judged'][0] for case in amp7):.6g}")
    print(f"oxide_rails_v = {max(worst['rails'][0] for worst in peaks.values()):.6g}")
    print("# oxide_trimmed_v and oxide_amp7_v take a varactor's oxide as gate to well. Below, the varactor figure is "
          "its channel's oxide from the gate charge, and the charge figures take each varactor as the larger of that "
          "and gate to source, its overlap")
    print(f"oxide_varactor_charge_v = {max(channels[case] for case in trimmed):.6g}")
    print(f"oxide_varactor_charge_amp7_v = {max(channels[case] for case in amp7):.6g}")
    print(f"oxide_trimmed_charge_v = {max(peaks[case]['judged_by_charge'][0] for case in trimmed):.6g}")
    print(f"oxide_amp7_charge_v = {max(peaks[case]['judged_by_charge'][0] for case in amp7):.6g}")


SETTLE_STOP = 3e-6
FINAL_WINDOW = 100e-9
BENCH_WINDOWS = {"trim": trimbench.WINDOW, "function": (30e-9, 40e-9)}


def long_run(name, header_text, netlist, folder, band, amp, tune, enable_step):
    replacements = [
        (r"^\.save .*$", ".save v(outp) v(outn)"),
        (r"^\.tran .*$", f".tran 4p {SETTLE_STOP:g} 0 4p"),
        (r"^wrdata trim\.txt.*$", f"wrdata {name}.txt v(outp)-v(outn)"),
    ]
    if enable_step:
        replacements.append((r"^ven en_drive 0 .*$", "ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})"))
    sim.run(trimbench.deck(header_text, netlist, band, amp, tune, replacements), name, folder)
    return post.transient(folder / f"{name}.txt", 2)


def final_values(time, output):
    """Swing and frequency over the last FINAL_WINDOW of a long run."""
    start = SETTLE_STOP - FINAL_WINDOW
    return waves.swing(time, output, start, SETTLE_STOP), waves.frequency(time, output, start, SETTLE_STOP)


def settle(header, netlist, folder, vdd):
    """The trimmed die for 3 us, enabled in the operating point as the benches run it, and from an enable step."""
    band, amp = trimbench.trim_die(header, netlist, folder)
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    at_corner = sim.header_at(header)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {step: pool.submit(long_run, f"settle_{'step' if step else 'enabled'}", at_corner, netlist, folder,
                                  band, amp, vdd / 2, step) for step in (False, True)}
        runs = {step: future.result() for step, future in runs.items()}

    time, (output,) = runs[False][0], runs[False][1].T
    final_swing, final_frequency = final_values(time, output)
    print(f"settled_swing_pk_v = {final_swing:.6g}")
    print(f"settled_f_ghz = {final_frequency / 1e9:.7g}")
    for bench, window in BENCH_WINDOWS.items():
        frequency, swing = waves.live_frequency(time, output, *window)
        print(f"{bench}_window_swing_error_pct = {100 * (swing / final_swing - 1):.4g}")
        print(f"{bench}_window_f_error_pct = {100 * (frequency / final_frequency - 1):.4g}")

    # from the enable step, against its own settled values
    time, (output,) = runs[True][0], runs[True][1].T
    final_swing, final_frequency = final_values(time, output)
    middles, peaks = waves.envelope(time, output)
    centres, frequencies = waves.cycle_frequency(time, output)
    enable_at = 1e-9
    print(f"step_settled_swing_pk_v = {final_swing:.6g}")
    print(f"step_swing_at_30ns_pk_v = {waves.swing(time, output, *trimbench.WINDOW):.6g}")
    print(f"settle_swing_1pct_ns = {(waves.settled_after(middles, peaks, final_swing, 0.01) - enable_at) * 1e9:.5g}")
    print(f"settle_f_1pct_ns = {(waves.settled_after(centres, frequencies, final_frequency, 0.01) - enable_at) * 1e9:.5g}")
    print(f"settle_f_0p05pct_ns = {(waves.settled_after(centres, frequencies, final_frequency, 5e-4) - enable_at) * 1e9:.5g}")


def loaded_q(header, netlist, folder, vdd):
    """Resonance, R_p and loaded Q of the tank with the pair off, at band codes 0, 8 and 15."""
    at_corner = sim.header_at(header)
    for band in (0, 8, 15):
        name = f"loaded_q_band{band}"
        sweep = (f"ac lin 1601 1.2e9 3.6e9\nset wr_singlescale\nwrdata {name}.txt 2*v(tp,tn)")
        parameters = trimbench.parameters(band, 4, vdd / 2) + " enable=0"
        sim.run(phasenoise.tank_deck(at_corner, netlist, parameters, sweep), name, folder)
        table = post.read_table(folder / f"{name}.txt", 3)
        frequency, r_p, quality = phasenoise.resonance(table[:, 0], table[:, 1] + 1j * table[:, 2])
        print(f"loaded_q: band={band} f_ghz={frequency / 1e9:.4f} rp_ohm={r_p:.1f} q={quality:.3f}")
        print(f"q_band{band} = {quality:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["tune-sweep", "stress", "settle", "loaded-q"])
    options = parser.parse_args(argv)
    header, netlist, folder = sim.environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if options.record == "tune-sweep":
            tune_sweep(header, netlist, folder, vdd)
        elif options.record == "stress":
            stress(header, netlist, folder, vdd)
        elif options.record == "settle":
            settle(header, netlist, folder, vdd)
        else:
            loaded_q(header, netlist, folder, vdd)
    except (sim.SimulationError, post.BenchError, waves.WaveError, trim.TrimError, phasenoise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
