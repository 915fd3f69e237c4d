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
`make stress` at ff_cold with band code 0 and amplitude code 7 read 2.22 V from varactor
gate to well at vtune 0 and 2.78 V from pair drain to body, both above 1.98 V. The second
is a junction, not oxide, and the first lay outside the datasheet's vtune range. The record
now judges the oxide itself (Vgs and Vgd of a MOS, gate to well of the varactor) for the
core, tail and buffer at the trimmed codes with vtune at 0.3 V, mid-rail and vdd, at every
corner, and reports amplitude code 7 and the rail-only devices apart. On the extracted core
the largest judged figure is 1.963 V at the trimmed codes and 1.971 V with amplitude
code 7, both at ff_cold (doc/runs/stress.txt).

## Varactor coupling MIMs with their bottom plates on the tank
The first varactor netlist had each coupling MIM's met3 bottom plate on tp or tn. The bottom
plate carries most of a MIM's substrate capacitance, about 18 fF for a 30 x 30 um unit, so
the four units a side of the first layout put some 73 fF of fixed capacitance straight on
each tank node and lowered the band top. The plates are now the other way round: the top
plate is on the tank and the bottom plate on the gate node, where that capacitance sits
behind the coupling capacitor next to the varactor's own capacitance. The bank keeps its bottom plates on the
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
within the top 21 um, the bank's eight rows of units at 34 to 146 um, the varactor's three
coupling MIMs at 178 to 241 um. The loss is the sum over bus segments of r dl times the
square of the current still flowing below that point, and we express it as the effective
length that would carry the whole tank current with the same loss. With 0.3 pF a side for
the pair, 0.34 pF a unit for the on bank (about 0.06 pF off) and 1.0 pF for the varactor
branch, that length is 71 um at band code 15 and 87 um at band code 0, where the far
varactor carries a larger share. The differential series resistance at ss_hot is then
0.19 Ohm at code 15 and 0.24 Ohm at code 0, inside the 0.3 Ohm budget. With the varactor
above the bank the code 15 figure would be more than twice as large, which is why the bank
sits next to the pair.

The varactor of two bias groups has five coupling MIMs a side in one column, at about 165 to
325 um below the port edge. With the same 1.0 pF of varactor branch now spread over five
MIMs the effective length is 93 um at band code 0 and 72 um at code 15, so 0.25 Ohm and
0.19 Ohm differential at ss_hot, still inside the budget. This is the same hand calculation
with the MIM depths read off layout/core.tcl; it was not simulated.

Inside the pair each drain and gate of the net whose bus lies above it rises straight into
that bus; the others collect on one met2 bus a side and jog on met3 to their own bus at the
axis. By hand the jog is about 0.45 Ohm (27 via2 cuts, met3, 16 via3 cuts) and the
farthest unit sees about 2.9 Ohm of met2. Those paths carry a few mA of drain current,
so the drop is a few mV against a 0.9 V tank swing.

## Band top lost to the drawn core's parasitics
The first extraction of the core read 2.50 GHz at ss_cold on core_band_top, against 2.93 GHz
for the same bench on the schematic (signoff/core.toml, core_band). An .ac of the core at
band code 0 gave 1.95 pF differential against 1.47 pF on the schematic. Taking the
extracted capacitors out group by group showed where it went:
- 0.28 pF from about 35 fF between the two plates of every bank unit. It sits across the
  open switch, so each off unit rose from about 28 to 49 fF. Most of it is the switch's own
  source and drain stripes side by side (li1 and met1 over the whole 160 um of width), the
  rest the interleaved bars that collected the two plates.
- 0.06 pF between tp and tn, 44 fF of it where the pair's two drain and gate buses ran
  side by side and crossed.
- 0.13 pF more of wiring on the tank and gate nodes.

The fixes, each in the layout or the circuit: the pair's own-net drains and gates now rise
straight into their bus, so tp to tn in the pair fell from 44 to 18 fF; the bank's plate
bars are separated above and below the finger row; each switch half is 60 um instead of
80 um, since the stripe fringe scales with width (plate to plate 22 fF a unit); and the
varactor is 60 units with three coupling MIMs a side instead of 78 and four. Staggering
the stripes' metal cut plate to plate to 12 fF but left half of every stripe on li1,
about 50 % more on-resistance that a capacitance-only extraction cannot see, so it was
not kept. With these the extracted core reads 2.86 GHz at ss_cold. The smaller switch
lowers the bank's Q at code 15 from about 78 to 59 in an .ac at ss_cold, and the smaller
varactor lowers Kvco by about a fifth. The bank bench's worst Q over the codes (the whole
core at 2.4 GHz with the pair off) is 65.9 at tt but 37.7 at ss_hot and 42.1 at
ff_hot_rc_high, under the plan's 50 for the bank, because the switches' on-resistance rises
hot. The loaded Q that matters stays at 9.1 at tt (trim bench), and at ss_hot with band
code 15 it is 4.6 (doc/runs/loaded_q.txt), where the start-up bench still reaches 0.355 V.

## Start-up swing under the guard at a crossing corner
`make block-crossings` (doc/runs/block_crossings.txt, schematic) found the startup bench at ff with
res and cap high, 125 C and 1.98 V ending at 0.293 V, under the bench's 0.3 V guard, with
amplitude code 0 and band code 15. ss_hot was at 0.310 V. The extracted core's wiring
lowers R_p at band code 15 a little more. The DAC's fixed part went from ten to eleven and
then twelve units, which keeps code 0 near 0.75 of the typical trimmed current.

## Swing and frequency after enable
The startup bench's waveforms showed the swing still falling 6 to 8 % at 490 ns. A 1.5 us
run at ff_cold (scratch run on the schematic) read 0.938 V at 30 ns from an enable step and
0.841 V settled, because the enable kicks the tail mirror's gate filter (91 kOhm and
6.9 pF, 0.6 us) through the output device's Cgd and shares the cascode gate's charge with
its reservoir. With en high in the operating point the same run read 0.843 V at 30 ns.
Every steady-state bench now starts that way.

The frequency has a slower drift of its own. When the swing builds, the varactor's
non-linear capacitance moves the average of each AC-coupled gate, and the gate recharges
to vvar through its 1.1 MOhm bias. At ss_hot a 3 us run on the schematic moved 0.24 %
between the trim bench's window and 3 us and was still moving. On the extracted core, with
the smaller varactor and three coupling MIMs a side, `make settle` (doc/runs/settle.txt)
reads 0.143 % at ss_hot and 0.005 % at ff_cold. A faster gate bias would not help, since
the error is the size of the shift, not its time constant; a smaller one would need less
gate swing or a larger coupling capacitor, both of which cost tuning range or band top. A
PLL tracks the drift, but it is a measurement error of the benches' frequencies (3.4 MHz
at ss_hot, against 77.9 MHz of reach above 2.4 GHz there), and it stays listed in
signoff/pending.

From an enable step the swing settles within 1 % of its 3 us value after 1.84 us at ss_hot
and 1.60 us at ff_cold, and the frequency within 1 % after 5 ns; these are the settling
figures for the datasheet.

With the two-group varactor (the notes below) the same record reads 0.151 % at ss_hot and
0.138 % at ff_cold in the trim bench's window, the swing within 0.43 % and 0.37 %, and from an
enable step the frequency within 0.05 % after 73 ns at ss_hot and 1.01 us at ff_cold. The
item stays in signoff/pending; nothing has been changed to cure it yet.

## Trim over mismatch
`make trim-mismatch` (doc/runs/trim_mismatch.txt) trims ten fixed-seed mismatch samples at tt
on the extracted core. Every sample takes band code 6, since the bank and varactor spread
moves the frequency by well under a band step, and the reach below and above 2.4 GHz stays
within 61.3 to 61.8 MHz and 89.3 to 92.8 MHz. The amplitude code spreads from 1 to 4 to take
up the DAC and tail mirror spread, and the trimmed swing lands at 0.752 to 0.787 V with
6.88 to 7.14 mA of supply current.

## Model frequency against the extracted core
The Verilog-A model (model/nittank.va) took three tries to come within 2 % of the
transistors at every band code, all at tt against the model bench's transistor runs.

The first model took the core's capacitance from an AC run with the pair balanced and on.
It read 1.2 % low at band codes 7 and 8. Driving the core with a 1 V differential sine at
2.4 GHz showed why: in oscillation each pair device is off or in triode for most of the
cycle, and the pair then adds about 50 fF less than the balanced pair does, a little less
even than the pair turned off. We now take the pair-off AC capacitance and add the pair's
large-signal share from the sine runs.

The second model put the spiral's two halves uncoupled on the centre tap. The common mode
then saw 1 nH a side against the varactors and resonated near the second harmonic. At band
code 0 the swing and the frequency jumped as vtune moved (2.999, 3.033, then 2.946 GHz at
0.6, 0.7 and 0.8 V). The halves are now coupled with the spiral's own k, which the model
bench reads from a common-mode AC run (0.5995 at tt against the tank model's 0.6).

The third model tied each varactor gate to its tank node through a fixed divider and read
5 % too much fall of the varactor's capacitance at large swing, so band code 0 came out
2.4 % high. Each gate is now its own node, on its coupling capacitor and 1.1 MOhm bias,
and each pfet's own C(u) comes from the tune sweep, where the share of the swing on the
gate gives c_couple (5.70 pF at tt) and the pfet's C. The sine runs at 1.0 and 1.5 V show
that the rest of the core gains capacitance as the swing grows, which offsets most of the
varactor's fall; the model carries it as c_pair + c_pair2 v^2 across the tank. The pair's
current is matched to the sine runs' fundamental at both swings.

Two traps of OpenVAF in ngspice came up on the way. XSPICE sets trtol to 1, and an inductor
written as V <+ L ddt(I) or a capacitance written as C(code) * ddt(V) then stopped the
logic bench at its first edge (timestep too small on an implicit equation). The inductors
now carry their current as an inner node's voltage and every capacitance is a charge under
ddt. The model's inner nodes also can't take .ic, so the model bench starts the model from
an enable edge, with a small charge kick standing in for the pair's mismatch and noise.

## Model spiral loss above its fitted band
On the schematic core with the two varactor groups, band code 0 runs at 3.4 to 3.75 GHz,
above the 1.8 to 3.2 GHz over which the model bench fits the spiral. The model's spiral was
L with a series R and its own C, whose loss falls as 1/f^2 while the substrate's rises as
f^2; at 3.75 GHz it read 17 % less loss than the spiral. At ff_cold the model then swung
2.17 V at band code 0 against the transistors' 1.82 V and ran 1.6 % low. The model's spiral
now carries its oxide and substrate as c_sub in series with r_sub across the tank, which the
bench fits to the spiral's admittance within 1e-8 of |Y|, and ff_cold reads 0.72 %. Band code 0
stays the worst code, 1.1 to 1.2 % high at ss_cold, ss_hot and ff_hot_rc_high. With vtune
held by 100 pF in both runs at ss_hot, the swings match (1.85 and 1.86 V) and the model runs
1.4 % high, though its capacitance under a 1.86 V sine matches the transistors'. The
transistors' tank also carries a 0.1 V common mode at twice the frequency from the tail,
which the model has no source for.

## Supply pushing through the varactor gate bias
The plan expected the AC-coupled varactor gates to remove supply pushing. They would, with a
fixed gate bias, but vvar is 0.8 vdd, so a supply step moves every gate by 0.8 of it and the
frequency by about -0.8 Kvco. `make trim-supply` (doc/runs/trim_supply.txt, extracted core,
tt, trimmed codes) reads -7 MHz/V at vtune 0.3 V, -15 MHz/V at 0.5 V and -147 MHz/V at 1.3 V
from 1.62 to 1.98 V. The same tracking is what keeps the C-V curve inside the tuning range
from 1.62 to 1.98 V, so we kept it and give the pushing in the datasheet. A fixed gate bias
from a bandgap would remove it at the cost of the band's position at 1.62 V. This note describes the varactor before its two bias groups; the next notes replace it.

## Trim yield at ff_cold
`make trim-yield` trims 100 model dies at each corner's process, with the spread of ten
mismatch samples of the bank, varactor and tail, and checks the reach at the corner. At
ff_cold 96 dies take band code 8 and reach only 2.396 to 2.411 GHz at vtune 1.5 V, so 19 of
them miss 2.4 GHz; the other corners keep all 100, with at least 43 MHz to spare at 1.5 V.
The transistors' nominal die at ff_cold reaches 2.411 GHz (tune_reach_high), 10.6 MHz over.
The cause is where the tuning curve sits at ff_cold. At 1.98 V vvar is 0.14 V higher, which
moves the C-V curve up the vtune range as in the supply pushing above, and the cold moves it
further: the steep part of band code 8 runs from about 1.1 to 1.8 V at ff_cold against 0.9 to
1.5 V at tt (doc/runs/model_sweep.txt). The trim at 27 C and 1.8 V can't see this. With the
two-group varactor and its bias from iref (the notes below) `make trim-yield` keeps all 100
dies inside 0.3 to 1.5 V and inside 0.5 to 1.3 V at every corner, raw and re-centred on the
transistor die.

## Fine tune that followed the supply
The review of the drawn core ran the trim bench at process against supply crossings and
found that vvar = 0.8 vdd worked only because the specification's corners pair slow process
with 1.62 V and fast with 1.98 V. With the varactor's source, drain and well all on vtune
the pfet inverts once the gate falls about 0.7 V below the well, so the bias had to sit high
and close to the supply. We moved source and drain to vss with the well on vtune. A bare
5/0.5 um unit then falls steadily from 21 fF at +1.2 V gate to well to about 4 fF at -1.4 V
at every corner, with no inversion rise (scratch C-V at tt, ss_cold, ss_hot, ff_cold and
ff_hot). The step sits at about +0.15 V gate to well when cold and +0.35 V when hot, and
barely moves with process.

## One varactor group at a fixed bias was too narrow
A single group of 60 units at 1.1 V (scratch tune sweep on the schematic core with 0.62 pF a
side standing in for the extraction's wiring, tt, band code 7) gave 31 MHz/V at the low end
and 78 MHz/V at the high end of 0.3 to 1.5 V, peaking at 208 MHz/V, so a shift of the curve
with corner leaves one end short. With 90 units it rose to 280 MHz/V at the peak, past the
250 MHz/V that the FM noise allows, with the ends still weak. Two groups whose steps sit
about half a volt apart (first 48 units on vvar and 24 on vvar_low, later 54 and 18, see
below) give 190 to 230 MHz/V over most of the range. The lower group's bias resistor is twice
the upper's, as it holds less of the gate capacitance.

## Bias string that read 14 % high
The first poly string was sized from the kit's 319.8 Ohm/sq and 194.8 Ohm heads, and put
vvar at 1.255 V instead of 1.10 V at tt (scratch varactor C-V run). The short segments carry
a larger share of head resistance than that estimate, and the body runs nearer 995 Ohm/um
than 914. We size the string from a simulated resistance against length instead.

## Gate bias against the supply headroom
A bias of 10 uA into poly moves about 15 % with the res corner and +0.6e-3/K with
temperature, half the rate at which the varactor's step moves. At ss_hot (res high, 125 C)
it reached 1.28 V for 1.10 V at tt, so 1.10 V is about the highest nominal value that keeps
0.25 V of headroom at 1.62 V. With it the hot, res-low corners ran short of Kvco (scratch trim
runs: 154 MHz/V mean over 0.5 to 1.3 V at ff_hot), because the bias falls there while the
step moves up. An n+ diffusion string (res_generic_nd, +1.6e-3/K) follows the step with
temperature, and at the same headroom gave 162 MHz/V at ff_hot and 153 MHz/V at tt, 1.98 V,
125 C. Its resistance also depends on the process corner (4.5 % higher at ff than at tt), so
a first nominal value of 1.12 V reached 1.42 V at ff, 125 C, 1.62 V with res high, and the
pfet source ran into triode there. The string now sits at 1.01 V at tt, which keeps the top
tap at or under 1.31 V at every 1.62 V combination.

## Band trim landing a step off
The tester measures the band probes at amplitude code 4 and the die then runs at its own
amplitude code. The varactor's large-signal capacitance at the tune point depends on the
gate swing, so a die that trims to a low amplitude code runs at another frequency than the
probes predicted. A scratch trim at ss, 27 C, 1.8 V took band code 5 and read 2.453 GHz at
vtune 0.8 V, about 20 MHz further off than half a band step. The reach at both ends still
holds (54 MHz at 0.3 V at ss_cold), so the tester flow is kept. Probing the band again at the
trimmed amplitude code would remove most of it at two more tester measurements.

## Kvco under its floor at the hot, fast-supply crossings
The first `make crossings` on the extracted core, with 48 and 24 units and the lower tap at
6/11 of the string, met the reach at every crossing (at least 99.7 MHz at 0.3 V and 47.0 MHz
at 1.5 V) but gave 132.9 MHz/V of Kvco at fast-slow process, 1.98 V, 125 C and 139.6 MHz/V at
ss, 1.98 V, 125 C, under the 140 MHz/V floor (the other 18 crossings 143 to 203 MHz/V). There
res and cap are low, so both biases sit lowest, and the upper group's step slides below the
middle of the range while the window 0.5 to 1.3 V catches its flat top. The bias cannot rise,
as the same string at 1.62 V, 125 C and res high is already within 60 mV of its headroom. We
moved six units from the lower group to the upper (54 and 18) and the lower tap to 7/11, which
puts the lower group's step inside the window. Scratch trim runs on the extracted core then gave
154, 159 and 166 MHz/V at fast-slow, slow and typical process at 1.98 V and 125 C. That run of
the record was replaced by the one in doc/runs/crossings.txt.

## Oxide of the lower varactor group at vtune = vdd
`make stress` on the two-group varactor (doc/runs/stress.txt, extracted core) reads 1.984 V
from gate to well on the lower group at ff_cold with the trimmed codes and vtune at vdd, 1.98 V:
its gate bias is lowest there (0.55 V) and the gate swings about 0.45 V below it, while the well
sits at 1.98 V. The record takes gate to well as the oxide voltage of a device whose source and
drain are tied, which is right in accumulation. Here the gate is below the well, the surface is
depleted, and part of the voltage drops across the depletion layer, so the oxide sees less than
1.984 V. We did not run a device-level check of how much, so the figure stayed in
signoff/pending against the 1.98 V that the record holds the tank devices to.

The record now reads each varactor's oxide voltage from its gate charge over its oxide
capacitance (BSIM4's qg, the kit's toxe and epsrox, W, L and m from the simulator's own
vectors); ngspice's qg holds the channel's charge, so the overlap is judged apart, gate to
source and drain. A scratch sweep of one 5/0.5 um unit at ff_cold with the well at 1.98 V agreed
with gate to well less the flat band (+0.16 V) within 0.08 V in accumulation and read 0.478 V at
-1.98 V in depletion, where most of the voltage drops in the silicon. With the lower tap now at
25/44 the lower group sits lower still: `make stress` at 1ea0687 reads 2.047 V gate to well at
ff_cold with vtune = vdd, and 0.487 V across the oxide. The largest judged oxide is then
1.965 V, a bank switch from gate to drain, so the item left signoff/pending.


## Phase noise judged where the die does not run
The trim bench took the gate groups' shares, the FM term and Leeson's relation at vtune = vdd/2,
while a loop holds the trimmed die wherever it makes 2.4 GHz, and the tuning curve is a hump.
The bench now finds that lock point from its five tune points (a monotone cubic through them,
since the curve bends between points 0.4 V apart), confirms it with one run within 2 MHz, and
takes the local Kvco from runs 50 mV either side. Every noise figure, the swing and the supply
current are read there. With the design as it stood the lock point was 0.78 V at tt with
229.5 MHz/V and 0.63 V at ff_hot with 253.0 MHz/V, where the gates' FM term read
-127.45 dBc/Hz against its -128 dBc/Hz budget (scratch trim benches at 6e61788).

## Tail current noise through the swing
The varactor gates are AC-coupled, and at 1 MHz their charge is fixed, so a change of swing
moves their average voltage and the frequency with it. The trim bench measures that path by two
runs from one operating point that differ only in a bench current of 1.5 % of the tail current,
in both signs, beside the mirror's output; half their difference over the current is the
sensitivity. At 6e61788 it read -3.54 kHz/uA at tt and +1.87 kHz/uA at ff_hot, and .noise gave
0.69 and 0.79 nA per root hertz of tail current at 1 MHz, so the swing term was -115.3 dBc/Hz at
tt, 15 dB over everything else in the FM budget. A .noise per-device summary at tt named the
causes: the tail filter's 100 kOhm resistor (0.34 nA), the bias OTA's loads and input pair
(0.49 nA together), which the filter's 230 kHz corner passed, the reference diode (0.21 nA) and
the output device's own flicker noise (0.13 nA), which no filter reaches.

Three design attempts followed, each judged with the trim bench at the lock point.
- First, the tail alone (2111f6d). The filter became 400 kOhm into four 3.4 pF gate capacitors
  and the output device's own gate, a corner near 13.6 kHz (an .ac of the tail alone, scratch),
  and the mirror went to L = 2 um at the same W/L, in two output halves since the kit's models
  bin a device only up to about 1 mm of width; the output's flicker noise falls as 1/L at a
  fixed W/L. A 200 kOhm resistor separated the cascode diode from its reservoir (removed later, see
  the enable boost below). The tail
  current's noise at 1 MHz fell to 0.080 nA at tt and 0.084 nA at ff_hot, the swing term to
  -138.3 and -139.8 dBc/Hz. The gates' own term was then the whole FM budget, -127.8 dBc/Hz at
  ff_hot, still over, and the local Kvco at ff_hot read 249.4 MHz/V (scratch trim benches).
  The sensitivity itself also moved, to -2.16 kHz/uA at tt; a scratch pair with 5 % of the tail
  current gave -2.13, so the measurement is linear, and we did not isolate why the stiffer
  mirror lowers it.
- Second, the gate feeds (bf9c9b4). A per-device summary of the FM output put 95 % of its
  power (93 %, at 153d0a1, tt, vdd/2) in the core's feed resistors, whose noise on the gate falls as 1/(C sqrt(R)) above
  their pole, so both strings were doubled, to 2.53 and 4.78 MOhm a side, in the schematic and
  the layout. The whole `signoff run signoff/nittank.toml` at 22b13b4 then met varactor_fm_noise
  at every corner, worst -130.18 dBc/Hz at ff_hot, but missed the new fine_tune_kvco_lock at
  ff_cold, 253.2 MHz/V against 250, where both gate groups' steps overlap near vtune 0.65 V.
- Third, the lower group's bias tap (d018f2d). Moving it from 7/11 to 6/11 of the diffusion
  string separates the steps and gave 246.2 MHz/V at ff_cold, but the mean Kvco over 0.5 to
  1.3 V at fast-slow process, 1.98 V, 125 C fell to 139.4 MHz/V, under its 140 MHz/V floor, as
  it did once before with the 48 and 24 unit varactor. At 13/22 the local Kvco read exactly
  250.0 MHz/V. The string is now 44 equal segments with the tap at 25 of them, which gave
  248.2 MHz/V at ff_cold and a mean of 146.5 MHz/V at that crossing (scratch trim benches).

With all three, `make test` at d018f2d meets every row at every corner: the FM term is at most
-130.1 dBc/Hz (ff_hot) and the local Kvco at most 248.2 MHz/V (ff_cold). `make crossings` meets
the FM budget at all 20 crossings (at most -129.9 dBc/Hz, tt at 1.98 V and 125 C), but the local
Kvco at the lock point read 256.3 MHz/V at slow-fast process, 1.98 V, -40 C, where the lock
point again falls on the overlap of the two steps. With the tail of 46ec67a (below) the typical, fast and
slow-fast dies at 1.98 V trim one amplitude code higher, their larger swing flattens the hump, and `make crossings`
meets both budgets at all 20 crossings: the local Kvco at most 247.6 MHz/V (that crossing) and the
FM term at most -129.2 dBc/Hz (fast process, 1.62 V, -40 C). Both margins are small; a third
varactor group would flatten the hump further, at the cost of redrawing the core.

`make noise-contributors` at 46ec67a puts 81 % of the FM term's power at tt in the core (the
gate feed resistors), 14 % in the tail (its filter resistor and the output device's flicker
noise) and 4 % in the bias. The tank's noise current at f0 comes 87 % from the core's pair and
13 % from the spiral's loss. The same record gives the tail current's noise near 2 f0,
0.034 nA per root hertz at tt; by Rael and Abidi's relation, (4/9) R_p i^2 / 4kT, the switching
pair would turn it into 8.3 more on the noise factor of 6.8 at tt, about 3.5 dB on the Leeson
part. The review's hand figure was about 1. The balanced operating point cannot carry it, so
it is named in the datasheet and not added to the estimate; the binding row keeps about 14 dB
of margin with it.

The gate feeds' larger time constant (about 15 us, from 7.5 us) slows the gates' recharge
after the swing builds, so the settle record was run again at 1ea0687: the frequency in the trim
bench's window reads 0.150 % above its 3 us value at ss_hot and 0.143 % at ff_cold, about as
before, and the item stays in signoff/pending. With the enable boost below, the swing from an
enable step is within 1 % after 0.22 us at ss_hot and 0.17 us at ff_cold.

## Tail current after enable with the slow gate filter
The settle record on d018f2d showed the price of the tail's new filter: from an enable step the
swing at 3 us read 0.876 V at ss_hot and 1.103 V at ff_cold, against 0.693 and 0.861 V with en
high in the operating point, so for tens of microseconds after enable the die ran with up to
28 % more swing, over the specification's 1.0 V at ff_cold. A deck of the bias, DAC and tail
alone (benches/tail_enable.sp) found the cause. With en low the cascode is off and the output
device sits in triode at Vds = 0; when the cascode turns on, the device moves into saturation
and its channel charge lifts the mirror gate by 40 to 60 mV. The first circuit's 0.85 us filter
returned it within 2.1 us; the 400 kOhm filter needed 35 us to reach 1 %.

The tail now has an enable boost. A 1.9 pF MIM from tail_en, loaded by 0.85 pF, lifts the gate of
a small switch across the filter resistor by about 0.7 vdd for a few microseconds, so the
reference diode restores the mirror gate in a few hundred nanoseconds. The switch's gate rests
at idac through 2 MOhm, so in steady operation it sits at Vgs = 0 and Vds = 0 and neither
conducts nor adds noise. A first version returned the pulse to vss and was too weak at ss_cold
(35 us); a second also bypassed a 200 kOhm filter on the cascode diode, but the pulse node's
discharge through its resistor pushed 0.5 uA into that diode and held the cascode gate 19 mV
high for 10 us at ff_cold, so the cascode filter was removed. The tail_enable deck now reads
1 % settling 0.26 to 1.8 us after tail_en at the five corners. Without the cascode filter the
tail current's noise at 1 MHz is 0.098 nA at tt and 0.108 nA at ss_cold instead of 0.080 and
0.075, and the FM term's worst corner moves to ss_cold at -130.3 dBc/Hz (scratch trim benches at
1ea0687). The crossings record at 1ea0687 then missed the FM budget at fast process, 1.62 V,
-40 C (-127.03 dBc/Hz), where the swing path's sensitivity is large. The cascode diode's reservoir
grew from 6.9 to 27 pF instead (46ec67a): on the diode's own 1/gm it puts a pole near 175 kHz in
front of the cascode gate, and the same crossing read -129.19 dBc/Hz with 0.078 nA of tail current
noise (scratch trim bench), while the tail still settles within 1 % 0.26 to 1.75 us after tail_en from a long power-down. The trapezoidal rule rings from sample to sample in the deck's ideal source current,
so the deck integrates with Gear's method.

## Tail current from iref's arrival
The tail's gate filter now has a corner near 13.6 kHz, a time constant near 12 us, so a die woken from deep power-down
(iref removed) takes longer to reach its tail current: `make iref-start` reads 68.5 us at tt
and 60.2 to 76.5 us over the five corners from iref's arrival to a tail current within 1 % of
its final value. en still switches the tail at
the cascode gate in a few nanoseconds while the bias stays settled, so the start-up rows from
enable hold (startup_time 13.7 ns at ss_cold, `make test` at d018f2d).

## Merged fingers and mismatch in the core
scripts/merge_fingers.py merges each extracted core transistor's fingers into one device with
m=, which makes the long transients three times faster. The kit's mismatch term then draws once
per merged device, so in a mismatch sample each merged device carries the spread of a single
finger rather than the smaller spread of all its fingers together, larger by the square root of
the finger count. For the core's own rows (band_monotonic_mismatch on the bank, and the trim's
mismatch record) this overstates the spread, so it errs on the safe side. A block whose units
must each keep their own draw, as the DAC will once it is drawn, must not be merged that way.

## Quadrature divider
The divider is two CML latches in a master-slave loop on res_high_po_1p41 loads of about
970 Ohm (l = 3 um). Each latch has its own tail, a 1:16 copy of a 50 uA diode at L = 0.5 um, so
the latch current (about 0.68 mA at tt) does not follow the clock's swing as a tail-less latch's
would, and 1.62 V still leaves about 0.3 V for the tail. The clock comes from outp and outn through
a 6 by 6 um MIM a side, top plate on the buffer so that the bottom plate's substrate capacitance
loads the gate side, and the gates are biased through 10 kOhm from a replica of one clock device
at its balanced current on 3 kOhm. The bias branches copy the bias's 50 uA vnb diode, so the
divider needs nothing new from the bias.

The first cut had cross-coupled pairs as wide as the input pairs (6 um). At ss_hot the master
then lost its state during the hold phase at 1.7 GHz in, and the loop ran as a ring near its own
2.2 GHz instead of dividing (the quadrature bench read 1/0.78 of the input). The cross-coupled
pairs went to 10 um, which makes each latch hold at every corner at the low end while the high end
still divides with 0.53 V of swing or more.

The clock's common-mode branch first ran at 25 uA through 12 kOhm and charged both coupling
capacitors through 20 kOhm after lo_en rose, so at ss_hot the tails carried nothing for 6 ns and
the divider took 15.9 ns to start (lo_start bench). The branch now runs at 100 uA through 3 kOhm
and the gate feeds are 10 kOhm, which brings the start to 9.5 to 11.5 ns over the corners for
75 uA more supply current.

The divider's added phase noise is taken from a .noise run of the quadrature bench's circuit at
its switching point, the operating point with the clock balanced and both latches balanced (the
deck's .nodeset guesses keep the solver on that symmetric point; from a plain start it finds no
operating point for .noise). White output noise of density S on a carrier whose fundamental has
peak A adds S^2 / (2 A^2) of phase noise. This ignores the divider's flicker noise and the timing
of its edges, which are faster than the fundamental's, so it is a rough floor, far under the
oscillator's own noise less 6.02 dB.

With the divider running, two margins of the oscillator shrank. The FM term at the lock point
reads -129.1 dBc/Hz at ss_cold in `make test` (54a2ad4) and -128.05 dBc/Hz at fs, 1.62 V, -40 C
in `make crossings` (05e0fc0), against -130.7 and -129.2 dBc/Hz before the divider (46ec67a).
At those corners the swing path dominates: the tail current moves the frequency by 5.7 kHz per uA
at ss_cold, against 4.0 at the worst corner before. The start-up bench's final swing at band
code 15 and amplitude code 0 reads 0.311 V at ss_hot and 0.312 V at ff_hot_rc_high, against its
0.3 V floor (0.316 V before). Both rows are met; neither was changed to make room.
