#!/usr/bin/env python3
"""Write blocks/bank.spice from the unit sizes below: python3 scripts/bank_gen.py blocks/bank.spice"""

import sys

plate_side = 13.1  # MIM side per plate, um
switch_width = 60.0  # main switch half width, um
switch_fingers = 12
pull_width = 0.5  # pull-down width
hold_width = 0.42  # hold switch width
hold_length = 200  # hold poly length, um
divider_length = 100  # divider poly segment length, um


def junctions(w, nf):
    # As drawn: fingers share 0.33 um inner strips, and the source takes the even strips with both ends
    finger = w / nf
    end = 0.29 if nf == 1 else 0.31
    strips = [end] + [0.33] * (nf - 1) + [end]
    drain, source = strips[1::2], strips[0::2]
    return [(finger * sum(side), sum(2 * (finger + strip) for strip in side)) for side in (drain, source)]


def mos(name, d, g, s, b, w, nf, l=0.15, kind="nfet"):
    (ad, pd), (as_, ps) = junctions(w, nf)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w:g} l={l:g} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


out = []
line = out.append
line("* Nittank bank: 4-bit switched MIM bank across the tank")
line("* Written by scripts/bank_gen.py; edit the sizes there, not here.")
line("")
line(".subckt bank tp tn sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 vdd vss")
line("")
line("* half-supply hold reference")
line("* About 3 uA through the divider, tapped near vss for the floor. Decoupled to both rails")
line("* so mid follows vdd/2 through a supply step.")
line(f"xrupper0 vdd upper1 vss sky130_fd_pr__res_high_po_0p35 l={divider_length}")
line(f"xrupper1 upper1 upper2 vss sky130_fd_pr__res_high_po_0p35 l={divider_length}")
line(f"xrupper2 upper2 mid vss sky130_fd_pr__res_high_po_0p35 l={divider_length}")
line(f"xrlower0 mid lower1 vss sky130_fd_pr__res_high_po_0p35 l={divider_length}")
line(f"xrlower1 lower1 lower2 vss sky130_fd_pr__res_high_po_0p35 l={divider_length}")
line(f"xrlower2 lower2 floor vss sky130_fd_pr__res_high_po_0p35 l={divider_length - 10}")
line("xrfloor floor vss vss sky130_fd_pr__res_high_po_0p35 l=10")
line("xcmid_top vdd mid sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
line("xcmid_bottom mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
line("")
line("* floor for the on plates")
line("* The on plates sit about 30 mV above vss, not on it. Their few mV of swing would otherwise")
line("* take the switch's gate-to-source voltage past vdd, over 1.98 V at ff_cold.")
line("xcfloor floor vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20")

for bit in range(4):
    units = 2 ** bit
    line("")
    if bit == 0:
        line("* bit 0, one unit")
    else:
        line(f"* bit {bit}, {[None, None, 'two', None, 'four', None, None, None, 'eight'][units]} units as bit 0")
    for unit in range(units):
        tag = f"{bit}_{unit}"
        plate_p, plate_n, hold = f"plate_p{tag}", f"plate_n{tag}", f"hold{tag}"
        first = bit == 0
        if first:
            line("* plates sized for a 0.13 pF step over the switch's off capacitance, so code 15 reaches 2.1 GHz at ff")
        line(f"xcap_p{tag} tp {plate_p} sky130_fd_pr__cap_mim_m3_1 w={plate_side:g} l={plate_side:g}")
        line(f"xcap_n{tag} tn {plate_n} sky130_fd_pr__cap_mim_m3_1 w={plate_side:g} l={plate_side:g}")
        if first:
            line("* 120 um in all for about 7 Ohm on, bank Q near 60 at code 15; minimum L")
            line("* The drawn switch's stripe-to-stripe fringe adds to its off capacitance in proportion")
            line("* to its width, so a wider switch costs band top at code 0.")
            line("* The switch is two halves with their drains on opposite plates. The model's 40/60 charge")
            line("* partition makes one device non-reciprocal at Vds = 0, and .ac would then read a Q that")
            line("* hangs on the sign of a nanovolt offset.")
        line(mos(f"xswitch_p{tag}", plate_p, f"sw{bit}", plate_n, "vss", switch_width, switch_fingers))
        line(mos(f"xswitch_n{tag}", plate_n, f"sw{bit}", plate_p, "vss", switch_width, switch_fingers))
        if first:
            line("* pull-downs only set the DC level of an on bit, so minimum size")
        line(mos(f"xpull_p{tag}", plate_p, f"sw{bit}", "floor", "vss", pull_width, 1))
        line(mos(f"xpull_n{tag}", plate_n, f"sw{bit}", "floor", "vss", pull_width, 1))
        if first:
            line("* The hold switch opens when the bit is on, so the on plates draw no current from mid.")
            line("* Each hold leg is about 200 kOhm, high enough to keep the off-state Q near 100.")
        line(mos(f"xhold{tag}", "mid", f"swb{bit}", hold, "vss", hold_width, 1))
        line(f"xrhold_p{tag} {hold} {plate_p} vss sky130_fd_pr__res_high_po_0p35 l={hold_length}")
        line(f"xrhold_n{tag} {hold} {plate_n} vss sky130_fd_pr__res_high_po_0p35 l={hold_length}")
line(".ends bank")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
