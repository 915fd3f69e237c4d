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
