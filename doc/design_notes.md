# Design notes

Each failure met while designing the first circuit, with its cause and the fix. Figures
name the run that showed them; all are schematic runs at the corner given.

## Cascode bias too low for the tail mirror
The first tail biased its cascode gate from 10 uA into a w=1 l=2 diode, which sat at
0.94 V. At 7.5 mA the cascode needs about 0.8 V of Vgs, so the mirror output had only
0.15 V and ran in triode (scratch function run at tt). The diode is now l=5, which puts
the cascode gate near 1.15 V and the mirror drain near 0.35 V.

## Buffer sinks shared charge with the bias at enable
Switching the buffer sink gates from vnb with a transmission gate dumped about 1.7 pF of
gate onto the bias diode, and the sink current took 30 ns to recover (scratch function
run at tt, supply current ramping from 6.2 to 8.3 mA). The sink gates now stay on vnb and
enable switches a series nfet in each sink instead.

## Bias gate vpb out of reach at ss_cold
The pfet_01v8 threshold is near 1 V at ss_cold, so vpb must fall to 0.23 V there. Neither
a cascoded OTA output nor a plain one pulls that low. The OTA now drives an nfet into a
two-unit pfet diode at vpb, which makes vpb a low-impedance node that follows the pfet's
own Vgs, and the dominant pole moves to the OTA output (stability bench, every corner).

## Reference copy error from unequal fingers
A w=10 nf=2 reference diode against a w=5 nf=1 copy gave a 6 % copy error in the bias.
Every reference and copy is now built from identical nf=1 fingers as separate instances.

## vvar from a current into poly spread too far
A vvar made as an iref copy into res_high_po spread from 0.93 to 1.24 V over the corners.
The varactor then showed that 1.1 V is too low in any case: its large-signal minimum
moved inside vtune = 1.5 V at tt and Kvco reached zero there, and the whole C-V curve
shifts by +0.2 V at ff_hot and -0.15 V at ss_cold (varactor_cv and scratch transient
runs). vvar is now 0.8 vdd from an equal-segment poly divider, behind a 2 MOhm, 3.6 pF
filter: 1.30 V at ss, 1.44 V at tt and 1.58 V at ff.

## Varactor Q near 2 from one wide device
One pfet with nf=72 read Q of about 2, because the kit's body resistors (rbodymod, 50 Ohm)
do not scale with fingers. The varactor is 78 single-finger units (m=78 on the kit device).

## Bank Q that followed a nanovolt offset
With one switch device per bank unit, .ac gave a Q that moved between 71 and 87 from code
to code. The kit's charge partition makes a single device non-reciprocal at Vds = 0, so
the answer hung on the sign of a tiny offset. Each switch is two halves with their drains
on opposite plates.

## On-switch gate over the supply at ff_cold
With the on plates pulled to vss, the bank switch saw Vgs = 1.984 V at ff_cold with code 15,
because the plates carry a few mV of swing. The on plates now sit 30 mV above vss, tapped
from the bank's divider, and the peak is 1.948 V.

## Swing far above target with the planned tail current
The first trim run at tt found the output swing at 0.99 V already at amplitude code 1,
because the loaded Q is near 9.3 (R_p near 275 Ohm), not the planned 6.5: the bank and
varactor lose less than their budgets allowed. R_p0 went from 2 to 3.6 kOhm, so I_x is
about 27 uA, and the trimmed code at tt moved to the middle of the range.

## Startup swing at ss_hot on the guard
At ss_hot with amplitude code 0 and band code 15 the final swing was 0.301 V (startup
bench), on top of the 0.3 V that the bench requires before it prints t90. k0 went from
nine to ten DAC units.

## Thin-oxide stress at ff_cold with amplitude code 7
`make stress` at ff_cold with band code 0 and amplitude code 7 reads 2.22 V from varactor
gate to well at vtune 0 and 2.78 V from pair drain to body, both above 1.98 V. The tank
swings much more than planned at this code because R_p is higher than budgeted. This is
still open and listed in signoff/pending.

## Varactor coupling MIMs with their bottom plates on the tank
The first varactor netlist had each coupling MIM's met3 bottom plate on tp or tn. The bottom
plate carries most of a MIM's substrate capacitance, about 18 fF for a 30 x 30 um unit, so
the four units a side put some 73 fF of fixed capacitance straight on each tank node and
lowered the band top. The plates are now the other way round: the top plate is on the tank
and the bottom plate on the gate node, where the same 73 fF sits behind the 7.3 pF coupling
capacitor next to the varactor's own 1 to 1.7 pF. The bank keeps its bottom plates on the
switch plates, where an on switch shorts them.

## Resistors under the generator's names
The schematics used sky130_fd_pr__res_high_po with w=0.35. The kit's Magic generator draws
the fixed-width device sky130_fd_pr__res_high_po_0p35, which netgen keeps as a separate
device class, so the core could never match. Every 0.35 um resistor is now written under the
generator's name (the same model underneath, so no figure moved). The bias block's w=2
resistor is not drawn yet and keeps the generic name.

## Series resistance of the tank buses
The extraction is capacitance only, so the resistance of the tp and tn buses is shown here
by hand. Each bus is a 20 um wide stack of met4 and met5 down the core's axis, stitched by
via4 along its whole length. At ss_hot (res high, 125 C) the kit gives met4 0.0533 Ohm/sq
and met5 0.0336 Ohm/sq at 30 C with tc1 of 3.42e-3 and 3.50e-3 /K, so 0.0706 and 0.0448
Ohm/sq, 0.0274 Ohm/sq in parallel, and 1.37 mOhm per um of bus.

The elements hang off the bus at different depths below the spiral's port edge: the pair
within the top 21 um, the bank's eight rows of units at 34 to 146 um, the varactor's four
coupling MIMs at 207 to 302 um. The loss is the sum over bus segments of r dl times the
square of the current still flowing below that point, and we express it as the effective
length that would give the same loss if the whole tank current flowed through it. With
0.3 pF a side for the pair, 0.34 pF a unit for the bank and 1.4 pF for the varactor branch,
that length is 76 um at band code 15 and 94 um at band code 0 (where the far varactor
carries a larger share). The differential series resistance at ss_hot is then 0.21 Ohm at
code 15 and 0.26 Ohm at code 0, inside the 0.3 Ohm budget. Putting the varactor above the
bank would give 0.46 Ohm at code 15, which is why the bank sits next to the pair.

Inside the pair the cross-coupling makes tp and tn cross once on the axis. tn stays on met3
there and tp dips to met2 underneath, about 1 Ohm by hand (met2 plus two 12-cut via2
landings) in series with the right-hand half of tp's drains and gates. That half carries
a few mA of drain current, so the drop is a few mV against a 0.9 V tank swing.
