# Nittank datasheet

Nittank is a 2.4 GHz LC oscillator hard macro for SKY130, made as the local oscillator of an
industrial sensor-node radio. An NMOS cross-coupled pair drives a 2 nH centre-tapped spiral. A
4-bit MIM bank sets the band, an AC-coupled pfet varactor pair tunes within it, and nfet source
followers deliver a differential clock into the next stage. A divide-by-two stage on that
clock gives the radio's I and Q mixers their LO at half the frequency, 1.2 GHz at 2.4 GHz. A
3-bit DAC sets the tail current and so the swing. The tail current follows the spiral's metal resistance, so one trim at 27 C
holds the swing inside 0.6 to 1.0 V from -40 to 125 C and 1.62 to 1.98 V. Both codes are set
once on the tester (see Trim) and then held.

```
 vdd ────────────────┬──────────────────────────────┐
                     │ centre tap                   │
             ┌───────┴────────┐               ┌─────┴──────┐
             │ spiral, 2 nH   │ ── tp, tn ──> │ buffer     │ ──> outp, outn
             └──┬──────────┬──┘               └─────┬──────┘
                                                    └──> divider ──> lo_ip, lo_in, lo_qp, lo_qn
   vtune ──> varactor pair     ┐
 sw, swb ──> bank (4-bit MIM)  ├─ core (drawn)
             cross-coupled pair┘
                 │ tail
             tail mirror (cascoded) <── dac (3-bit) <── bias <── iref (50 uA)
 en, band[3:0], amp[2:0], lo_en ──> ctrl (sky130_fd_sc_hd cells) ──> sw, swb, dac_on, dac_onb,
                                                                     tail_en, tail_enb, lo_on, lo_onb
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core, buffer, bias and ctrl supply |
| vss | supply | 0 V | ground and substrate |
| iref | in | 50 uA into the pin, at about 0.89 V (tt) | reference current; with iref removed the macro draws only leakage |
| en | in | 1.8 V CMOS | enable, active high; turns on the tail and the buffer sinks, while the bias runs on iref |
| band[3:0] | in | 1.8 V CMOS, static | band code; frequency falls as the code rises |
| amp[2:0] | in | 1.8 V CMOS, static | amplitude code; swing rises with the code |
| vtune | in | 0 V to vdd; specified tuning range 0.3 to 1.5 V | fine tune, the varactor wells; frequency rises with vtune |
| outp, outn | out | about vdd - 0.93 V common mode | buffered differential clock, specified into 50 fF each |
| lo_en | in | 1.8 V CMOS | divider enable, active high; the divider runs only while en is high too |
| lo_ip, lo_in | out | vdd less about 0.35 V common mode | I at half the oscillator frequency, specified into 30 fF each |
| lo_qp, lo_qn | out | as lo_ip, lo_in | Q, a quarter of the LO period behind I, into 30 fF each |

The digital inputs go to standard cells only, so they draw no DC current. The codes are meant to be
static: a band bit that switches while the oscillator runs puts a step on the tank.

## Electrical characteristics

The table gives minimum, typical and maximum over the five corners of the specification: tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C) and
ff_hot (1.98 V, 125 C), slow with resistors and capacitors high and fast with them low. The typical
column is tt. The corner of each extreme is named. Unless a row says otherwise the figures come
from the signoff run named below, with the core extracted from its layout and the other blocks
as schematics, 50 uA into iref and 50 fF on each output. "Trimmed" means the die's own band and
amplitude codes from the trim at 27 C and 1.8 V, then held at the corner.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Frequency, band code 0 | vtune = vdd/2, amplitude code 4 | 2.876 (ss_hot) | 2.988 | 3.091 (ff_hot) | GHz |
| Frequency, band code 15 | vtune = vdd/2, amplitude code 4 | 1.804 (ss_hot) | 1.940 | 2.066 (ff_cold) | GHz |
| Frequency, band code 8 | vtune = vdd/2, amplitude code 4 | 2.149 (ss_hot) | 2.288 | 2.406 (ff_cold) | GHz |
| Frequency, trimmed | vtune = 0.3 V | 2.263 (ss_hot) | 2.298 | 2.329 (ff_cold) | GHz |
| Frequency, trimmed | vtune = 1.5 V | 2.457 (ss_hot) | 2.490 | 2.522 (ff_cold) | GHz |
| Lock point, trimmed | vtune at which the die makes 2.4 GHz | 0.636 (ff_hot) | 0.798 | 1.005 (ss_hot) | V |
| Kvco at the lock point, trimmed | local, from vtune 50 mV either side | 179 (ss_hot) | 213 | 240 (ff_cold) | MHz/V |
| Kvco, trimmed | mean over vtune 0.5 to 1.3 V | 168 (ff_hot) | 181 | 189 (ss_cold) | MHz/V |
| Kvco, trimmed, at the crossings | mean over vtune 0.5 to 1.3 V (`make crossings`) | 144 (fs, 1.98 V, 125 C) | | 204 (sf, 1.62 V, -40 C) | MHz/V |
| Kvco at the lock point, at the crossings | local (`make crossings`) | 164 (fs, 1.62 V, 125 C) | | 247 (sf, 1.98 V, -40 C) | MHz/V |
| Kvco, trimmed, local | each 0.1 V step over vtune 0.5 to 1.3 V (`make tune-sweep`) | 75.8 (ff_hot) | 96 to 241 | 248 (ff_cold) | MHz/V |
| Kvco, every band code | vtune = vdd/2 +- 0.1 V, model (`make model-sweep`, at 38b9c95) | 83 (ff_hot) | 126 to 281 | 368 (ss_hot) | MHz/V |
| Supply pushing, trimmed | tt, 1.62 to 1.98 V, vtune 0.5 / 0.9 / 1.3 V (`make trim-supply`, at 38b9c95) | | 2.5 / -0.3 / 6.7 | | MHz/V |
| Varactor gate bias vvar / vvar_low | from iref, not from vdd | 0.857 / 0.487 (ff_cold) | 0.994 / 0.565 | 1.184 / 0.672 (ss_hot) | V |
| Output swing, trimmed | differential peak, at the lock point | 0.697 (ff_hot) | 0.796 | 0.850 (ff_cold) | V |
| Supply current, trimmed | from vdd, en and lo_en high, at the lock point | 6.83 (ff_cold) | 8.81 | 11.51 (ss_hot) | mA |
| Phase noise at 1 MHz offset, trimmed | estimate at the lock point, see below | -124.3 (ff_cold) | -122.2 | -119.8 (ss_hot) | dBc/Hz |
| FM noise at 1 MHz, trimmed | estimate, gates and swing path together, part of the phase noise above | -131.2 (ff_hot) | -130.4 | -129.1 (ss_cold) | dBc/Hz |
| FM noise of the varactor gates | estimate, alone | -136.7 (ss_cold) | -134.1 | -131.2 (ff_hot) | dBc/Hz |
| FM noise of the swing path | estimate, tail current's noise times the sensitivity | -190.5 (ff_hot) | -132.4 | -129.6 (ss_cold) | dBc/Hz |
| Tail current noise at 1 MHz | .noise at the lock point's operating point | 0.074 (ff_cold) | 0.084 | 0.089 (ss_hot) | nA/rtHz |
| Loaded tank Q, trimmed | at the oscillation frequency | 5.99 (ss_hot) | 9.27 | 14.9 (ff_cold) | |
| Start-up time t90 | from en, band code 15, amplitude code 0, 1 mV imbalance | 7.2 (ff_cold) | 7.5 | 11.3 (ss_cold) | ns |
| Tail current settling to 1 % | from tail_en after a long power-down, enable boost (`make tail-enable`) | 0.26 (tt) | 0.26 | 1.75 (ff_cold) | us |
| Tail current settling to 1 % | from iref's arrival, enable high (`make iref-start`) | 60.2 (ff_cold) | 68.5 | 76.5 (ss_hot) | us |
| Swing settling to 1 % | from en, trimmed (`make settle` at 1ea0687, ss_hot and ff_cold only) | 0.17 (ff_cold) | | 0.22 (ss_hot) | us |
| Frequency settling to 1 % / 0.05 % | from en, trimmed (`make settle` at 1ea0687, ss_hot and ff_cold only) | 0.004 / 0.098 (ff_cold / ss_hot) | | 0.005 / 0.123 (ss_hot / ff_cold) | us |
| Model frequency error | band codes 0, 7, 8, 15 against the transistors | 0.48 (ff_cold) | 0.89 | 1.13 (ss_cold) | % |
| Core area | pair, bank and varactor pair, drawn | | 78,576 | | um^2 |

At the specification's start-up condition, ss_cold, t90 is 11.3 ns. The crossing ff_hot_rc_high
(fast process, 1.98 V, 125 C, resistors and capacitors high), which sign-off keeps as a sixth
corner, is the worst corner for a few rows: Kvco 196 MHz/V, the phase noise estimate
(-119.7 dBc/Hz), its lock point at 1.02 V and, with ss_hot, the lowest start-up swing (0.312 and
0.311 V at band code 15 and amplitude code 0, against the start-up bench's 0.3 V floor).

A loop filter sees the local Kvco, not the mean. The tuning curve is a hump whose slope peaks
near vtune 0.6 to 0.8 V, and the trimmed die locks anywhere from 0.64 to 1.01 V over the corners.
The local slope over 0.5 to 1.3 V runs from 96 to 241 MHz/V at tt, a ratio of 2.5, and from 76 to 248 MHz/V over the five corners, with the largest ratio within one corner 3.2 at ff_hot (`make tune-sweep`), so a loop
designed for the largest slope keeps its phase margin where the slope is smallest only if its
bandwidth may fall by that ratio.

The swing at tt falls from 0.860 V at -40 C to 0.710 V at 125 C (`make trim-temperature`),
because the tail bias tracks the spiral's loss with 2.7e-3/K against the metal's 3.5e-3/K.
The varactor gate biases come from 10 uA of iref in an n+ diffusion string, not from vdd, so
the supply moves the tuning curve only through the core's own junctions and the followers.
Their temperature coefficient follows the varactor's C-V, which keeps the curve in place from
-40 to 125 C.

Phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The trim bench judges the trimmed die at its lock point, the vtune at
which it makes 2.4 GHz, since a loop holds it there. It takes the noise of the balanced pair,
tail and buffer from .noise at that operating point and forms Leeson's relation with the tank's
loaded Q. It then adds two FM terms in one .noise output, so that any correlation between them
counts. The first is the varactor gates': each gate group's share of Kvco is measured by pushing
and pulling its bias with a small bench current, and .noise weights both groups' gate common
modes by those shares, with every bias source's noise included. The second is the swing path:
at 1 MHz the AC-coupled gates hold their charge, so the tail current's noise moves the swing,
the gates' average voltage and the frequency. Two runs that differ only in a bench current of
1.5 % of the tail current, in both signs, give the sensitivity (-4.06 kHz/uA at tt, from -5.70
at ss_cold to +0.005 at ff_hot), and .noise gives the tail current's noise. At tt the Leeson part
is -122.9 dBc/Hz (noise factor 7.1) and the FM part -130.4 dBc/Hz. At ss_hot, the worst of the
five corners, the estimate is -119.8 dBc/Hz with a loaded Q of 6.0. The bench's own 10 kOhm
vtune source resistor is made noiseless; in a system vtune comes from the loop filter, whose
noise adds through the local Kvco.

One term is not in the estimate. The tail current's noise near twice the oscillation frequency
is turned into phase noise by the switching pair, which the balanced operating point cannot
show. With the tail current's noise near 2 f0 from .noise (0.034 nA per root hertz at tt),
Rael and Abidi's relation, (4/9) R_p i^2 / 4kT, would add 8.3 to the noise factor of 6.8 at tt
and 7.0 to 5.6 at ff_hot (`make noise-contributors`, at 46ec67a, before the divider), about
3.5 dB on the Leeson part. The binding phase-noise row keeps about 14 dB of margin with it.

## Frequency per band code

The table gives the model's frequency at the ends of the specified tuning range for every band
code, with amplitude code 4, as minimum, typical (tt) and maximum over the five corners
(`make model-sweep`, doc/runs/model_sweep.txt, made at 38b9c95 before the tail's new gate
filter and the doubled varactor feeds). The model is within 1.27 % of the transistors at band
codes 0, 7, 8 and 15 at every corner (model_agreement at 1ea0687). Adjacent codes
overlap at every corner, so the trimmed code always has a neighbour within reach of vtune.

| Band code | f at vtune 0.3 V (GHz), min / tt / max | f at vtune 1.5 V (GHz), min / tt / max |
|---|---|---|
| 0 | 2.742 / 2.816 / 2.877 | 3.053 / 3.138 / 3.203 |
| 1 | 2.622 / 2.704 / 2.775 | 2.906 / 3.002 / 3.075 |
| 2 | 2.520 / 2.609 / 2.686 | 2.779 / 2.885 / 2.963 |
| 3 | 2.425 / 2.519 / 2.600 | 2.660 / 2.773 / 2.857 |
| 4 | 2.345 / 2.443 / 2.528 | 2.561 / 2.678 / 2.769 |
| 5 | 2.266 / 2.368 / 2.455 | 2.464 / 2.584 / 2.681 |
| 6 | 2.198 / 2.302 / 2.392 | 2.380 / 2.503 / 2.604 |
| 7 | 2.132 / 2.238 / 2.330 | 2.300 / 2.424 / 2.529 |
| 8 | 2.077 / 2.184 / 2.279 | 2.232 / 2.358 / 2.465 |
| 9 | 2.021 / 2.129 / 2.225 | 2.165 / 2.291 / 2.400 |
| 10 | 1.972 / 2.080 / 2.178 | 2.105 / 2.232 / 2.342 |
| 11 | 1.923 / 2.032 / 2.131 | 2.048 / 2.174 / 2.286 |
| 12 | 1.881 / 1.991 / 2.090 | 1.998 / 2.124 / 2.237 |
| 13 | 1.839 / 1.949 / 2.049 | 1.948 / 2.074 / 2.187 |
| 14 | 1.801 / 1.911 / 2.011 | 1.904 / 2.029 / 2.143 |
| 15 | 1.763 / 1.873 / 1.974 | 1.860 / 1.985 / 2.098 |

![Frequency against vtune for every band code](plots/tuning.png)

## Trim

The band and amplitude codes are trimmed once per die on the tester, at 27 C and 1.8 V, with
vtune held at 0.75 V. That is where the tuning curve's frequency span over 0.3 to 1.5 V splits
in half, so the die keeps about the same reach above and below 2.4 GHz after the trim.
nittank/trim.py holds the procedure.

1. Power the die at 1.8 V and 27 C, apply 50 uA to iref, set vtune to 0.75 V and raise en.
2. Set amplitude code 4. Measure the frequency at band code 4 and at band code 11.
3. Call `trim.band_code([(4, f4), (11, f11)])`. It fits 1/f^2 as linear in the code and returns
   the code whose fitted frequency lies nearest 2.4 GHz.
4. At that band code, measure the differential output swing at amplitude codes 1 and 6.
5. Call `trim.amplitude_code([(1, v1), (6, v6)])`. It fits the swing as linear in the code and
   returns the code nearest 0.78 V peak.
6. If that amplitude code is not 4, measure the frequency at band codes 4 and 11 again with it
   and call `trim.band_code` once more. The varactor's large-signal capacitance follows the
   swing, so this gives the band code nearest 2.4 GHz at the codes the die will hold.
7. Store both codes. They are then held over supply and temperature.

`trim.trim_codes(measure)` runs steps 2 to 6 with a function that measures the die at a list of
(band code, amplitude code) pairs.

Both functions raise an error on equal codes, codes out of range, values that are not finite
and positive, or a target that lies more than half a step outside the code range.

On the extracted core at tt, with the divider running, the nominal die takes band code 6 and
amplitude code 4. At the 20 crossings of process (tt, ss, ff, sf, fs), supply (1.62 and 1.98 V)
and temperature (-40 and 125 C), with res and cap on the supply's side, the trimmed die reaches
at least 63.9 MHz below 2.4 GHz at vtune 0.3 V and 49.2 MHz above it at 1.5 V, and its FM noise
at the lock point is at most -128.05 dBc/Hz, at fs, 1.62 V, -40 C, 0.05 dB inside the -128 dBc/Hz
budget (`make crossings`). The records below were made before the tail's new gate
filter and the doubled varactor feeds (commit 38b9c95) and have not been run again: ten mismatch
samples at tt all took band code 6, with amplitude codes from 2 to 4, a trimmed swing of 0.788 to
0.824 V and at least 100 MHz of reach below and 95 MHz above 2.4 GHz (`make trim-mismatch`); from
-40 to 125 C at tt the trimmed frequency at vtune 0.9 V moved by 6 MHz (`make trim-temperature`);
and on the model, 100 dies with the spread of ten mismatch samples of the bank, varactor, gate
biases and tail, trimmed at each corner's process, all reached 2.4 GHz inside vtune 0.3 to 1.5 V
and inside 0.5 to 1.3 V, on the model as it stands and re-centred on the trimmed transistor die
(`make trim-yield`, at 38b9c95).

![Swing over temperature with the trimmed codes](plots/swing_temperature.png)

## Start-up and settling

From a rising en the tail turns on and the swing grows from the tank's imbalance. At the
specification's start-up condition, ss_cold (-40 C, 1.62 V) with band code 15 and amplitude
code 0, the swing reaches 90 % of its final value 11.3 ns after en rises from a 1 mV imbalance,
the slowest of the five corners. The final swing keeps settling slowly as the tail mirror's
gate filter recovers from the enable edge. A switch bypasses that filter for a few microseconds
after tail_en rises, so the tail current is within 1 % of its final value 0.26 to 1.75 us after
tail_en (`make tail-enable`) and the trimmed die's swing within 1 % after 0.22 us at ss_hot and
0.17 us at ff_cold (`make settle`, at 1ea0687, before the cascode reservoir grew). This holds
after a long power-down. The boost's coupling node is clamped when tail_en falls and recovers
through 2 MOhm, so after en has been low for only a few microseconds the boost does not act.
The tail current then fails the 1 % figure. It starts high and settles through the 400 kOhm gate
filter over tens of microseconds, and while it does the swing is a little larger and the
frequency a little lower. The frequency is
within 1 % after 5 ns and within 0.05 % after 98 ns at ss_hot and 123 ns at ff_cold, and then
drifts by 0.15 % over microseconds as the varactor gates recharge through their bias resistors.

The bias runs whenever iref flows, and en only switches the tail's cascode gate and the buffer.
Removing iref is the deep power-down. After iref arrives the tail current needs 60 to 77 us to
settle within 1 % (`make iref-start`, enable high, amplitude code 0), because the tail mirror's
gate filter has a corner near 13.6 kHz to keep the bias and DAC noise off the frequency. en
should rise only after that.

![Start-up at ss_cold](plots/startup.png)

## Quadrature outputs

The divider is two CML latches in a master-slave loop. The master gives I and the slave Q,
which changes state half a clock period later, a quarter of the LO period behind I. The clock
comes from outp and outn through small MIM couplers with a bias of its own, so the divider
loads each follower with about 23 fF beside the next stage's 50 fF. lo_en is gated with en in
ctrl. While either is low the divider's tails and bias are off, both sides of each output sit
at vdd and the divider draws leakage only.

The table comes from the quadrature and lo_start benches, which clock the divider alone through
the real output buffer with the least swing the trimmed oscillator gives (about 0.6 V peak
differential at the followers, 0.50 to 0.62 V with the buffer's own roll-off) at 1.7 and
3.2 GHz in, the ends of the range that the band codes reach, and report the worse end. The
whole-circuit rows come from the function bench, mid codes. Each LO pin carries 30 fF.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| I to Q phase error | divider alone, 1.7 and 3.2 GHz in | | 0.005 | 0.008 (ff_cold) | deg |
| I to Q phase error, 10 mismatch samples | divider alone, tt | 0.06 | | 1.78 | deg |
| I to Q phase error, whole circuit | band code 8, vtune = vdd/2 | | 0.011 | 0.042 (ss_hot) | deg |
| I to Q amplitude difference | divider alone | | 0.001 | 0.001 (ss_hot) | dB |
| LO swing, I and Q | differential peak, divider alone | 0.558 (ff_hot) | 0.619 | 0.738 (ff_hot_rc_high) | V |
| Divider supply current | lo_en high | 1.30 (ss_cold) | 1.56 | 1.66 (ff_hot_rc_high) | mA |
| Divider supply current | lo_en low, clock running | | 0.005 | | uA |
| Load on outp, outn | at the clock's fundamental | 22.3 (ff_cold) | 22.9 | 23.5 (ss_hot) | fF |
| Start from lo_en | to 90 % of the final I swing, 1 mV on the master | 9.5 (ff_cold) | 10.0 | 11.5 (ss_hot) | ns |
| Divider's added phase noise | white floor, see below | -161.3 (ff_cold) | -159.5 | -155.3 (ff_hot) | dBc/Hz |
| LO phase noise at 1 MHz offset | estimate, see below | -130.3 (ff_cold) | -128.2 | -125.7 (ff_hot_rc_high) | dBc/Hz |

The phase noise at the LO pins is an estimate. Dividing by two takes 6.02 dB off the
oscillator's phase noise at every offset, so the LO carries the trim bench's estimate less
6.02 dB. To that the divider adds its own noise. A .noise run at the divider's switching point
(clock and latches balanced) gives the output noise density S at the LO frequency, and white
noise on a carrier whose fundamental has peak A adds S^2 / (2 A^2) of phase noise. That floor
is 30 dB or more under the divided oscillator's noise at every corner, so the LO's phase noise
is the oscillator's less 6.02 dB. The method leaves out the divider's flicker noise and treats
its edges as the fundamental's, which are slower than the real ones.

The whole circuit divides at every band code at the five corners with lo_en high (amplitude
code 4, vtune = vdd/2), and Q trails I by 90 degrees within 0.06 degrees from 1.80 to
3.09 GHz of oscillator frequency, with at least 0.56 V of LO swing (`make lo-bands`). Alone
behind the buffer, the divider divides from 1 to 4 GHz with at least 0.25 V peak differential
at the followers' outputs at tt, 0.22 V at ss_cold and 0.37 V at ff_hot; the least swing it
needs falls as the frequency rises, to 0.02 to 0.11 V at 4 GHz (`make lo-sensitivity`). At
1.7 GHz that is about 0.29 V at ff_hot, against the 0.6 V or more that a trimmed die gives.
With amplitude code 0 at band code 15 the followers' swing falls to 0.32 V at ss_hot and
ff_hot_rc_high (start-up bench), where the divider keeps little margin, so the LO is specified
with the trimmed codes. lo_en may toggle while the oscillator runs: the LO stops within the
off window, starts again 10.2 to 11.7 ns after lo_en rises, and the oscillator's frequency
moves by 76 to 218 ppm (0.18 to 0.47 MHz), higher with the divider running, which a
locked loop must absorb when lo_en switches (`make lo-toggle`).

![Quadrature error against frequency, and the divider's sensitivity](plots/quadrature.png)

## Layout

![The drawn core](core_layout.png)

The drawn core (pair, bank and varactor pair) is 240 by 327 um, 78,576 um^2, with tp and tn
on two 20 um met4 and met5 buses down its axis. The spiral is not drawn: it is the tank model
of blocks/tank.spice, to be placed against the core's top edge. The bias, DAC, tail and buffer
are schematics with estimated wire loads, and ctrl goes through the stock OpenROAD flow as a
60 by 60 um block of 32 cells.

## Where the figures come from

Each figure names its run. The runs are of three kinds.

- **Extracted core.** The signoff run of `make test` at commit 54a2ad4 (2026-12-26, SIGNOFF PASS
  on both configurations; its tables are build/signoff/nittank/spec/table.md and values.csv)
  simulates the core from its layout, extracted by Magic for capacitance only, with each
  transistor's fingers merged, and runs every whole-circuit bench with lo_en high. The spiral,
  tail, DAC, bias, buffer, divider and ctrl are schematics with estimated wire loads
  (blocks/wires.spice), and the spiral is a lumped model fitted to 2.0 nH and Q = 10 at 2.4 GHz.
  The records `make lo-bands`, `make lo-sensitivity` and `make lo-toggle` were run at 488a314,
  whose circuits and benches are those of 54a2ad4 (the toggle record again with 54a2ad4's
  script, after its pulling figure changed), and `make crossings` at 05e0fc0, whose circuits are
  those of 54a2ad4.
  `make noise-contributors`, `make startup-pair`, `make tail-enable` and `make iref-start` were
  run at 46ec67a, before the divider; `make settle` and `make stress` at 1ea0687, which also
  differs in the tail's cascode reservoir; `make tune-sweep`, `make vtune-load` and
  `make bias-step` at d018f2d, before the tail's enable boost; and `make trim-mismatch`,
  `make trim-temperature` and `make trim-supply` at 38b9c95, before the tail's new gate filter
  and the doubled varactor feeds (doc/runs).
- **Model.** `make model-sweep` and `make trim-yield` run model/nittank.va, with its parameters
  taken at each corner from block simulations of the extracted core and schematics
  (doc/runs/model_sweep.txt and trim_yield.txt, made at 38b9c95). The model follows the
  transistors' frequency within 1.16 % at band codes 0, 7, 8 and 15, and the LO's within 1.16 %
  at band codes 0 and 15 (54a2ad4). Its swing is only a guide.
- **Layout.** DRC, LVS and area come from `signoff run signoff/core.toml` in the same `make test`.

The plots are drawn by scripts/datasheet_plots.py (`make datasheet`) from doc/runs and from the
signoff run's start-up waveform at ss_cold. The layout picture comes from scripts/layout_png.py.

## Limits not met

- **Frequency in the first 30 ns after enable.** The frequency that the steady-state benches
  read between 20 and 30 ns is 0.150 % at ss_hot and 0.143 % at ff_cold above its value at 3 us
  (`make settle`, at 1ea0687), against the
  0.05 % that those windows are held to, because the varactor gates recharge over
  microseconds. A PLL tracks it. It is listed in signoff/pending.
- **Phase noise** is an estimate, as above, not a periodic noise analysis, and it leaves out the
  tail's noise near 2 f0 that the switching pair converts.

Every binding and stretch row of the specification's locked limits is met in the signoff run
named above.
