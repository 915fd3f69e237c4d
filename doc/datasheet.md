# Nittank datasheet

Nittank is a 2.4 GHz LC oscillator hard macro for SKY130, made as the local oscillator of an
industrial sensor-node radio. An NMOS cross-coupled pair drives a 2 nH centre-tapped spiral. A
4-bit MIM bank sets the band, an AC-coupled pfet varactor pair tunes within it, and nfet source
followers deliver a differential clock into the next stage. A 3-bit DAC sets the tail current
and so the swing. The tail current follows the spiral's metal resistance, so one trim at 27 C
holds the swing inside 0.6 to 1.0 V from -40 to 125 C and 1.62 to 1.98 V. Both codes are set
once on the tester (see Trim) and then held.

```
 vdd ────────────────┬──────────────────────────────┐
                     │ centre tap                   │
             ┌───────┴────────┐               ┌─────┴──────┐
             │ spiral, 2 nH   │ ── tp, tn ──> │ buffer     │ ──> outp, outn
             └──┬──────────┬──┘               └────────────┘
   vtune ──> varactor pair     ┐
 sw, swb ──> bank (4-bit MIM)  ├─ core (drawn)
             cross-coupled pair┘
                 │ tail
             tail mirror (cascoded) <── dac (3-bit) <── bias <── iref (50 uA)
 en, band[3:0], amp[2:0] ──> ctrl (sky130_fd_sc_hd cells) ──> sw, swb, dac_on, dac_onb, tail_en, tail_enb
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
| Frequency, band code 0 | vtune = vdd/2, amplitude code 4 | 2.874 (ss_hot) | 2.982 | 3.089 (ff_hot) | GHz |
| Frequency, band code 15 | vtune = vdd/2, amplitude code 4 | 1.804 (ss_hot) | 1.941 | 2.068 (ff_cold) | GHz |
| Frequency, band code 8 | vtune = vdd/2, amplitude code 4 | 2.151 (ss_hot) | 2.291 | 2.408 (ff_hot) | GHz |
| Frequency, trimmed | vtune = 0.3 V | 2.260 (ss_hot) | 2.298 | 2.330 (ff_cold) | GHz |
| Frequency, trimmed | vtune = 1.5 V | 2.464 (ss_hot) | 2.496 | 2.526 (ff_cold) | GHz |
| Kvco, trimmed | mean over vtune 0.5 to 1.3 V | 176 (ff_hot) | 188 | 200 (ss_cold) | MHz/V |
| Kvco, trimmed, at the crossings | mean over vtune 0.5 to 1.3 V (`make crossings`) | 154 (fs, 1.98 V, 125 C) | | 231 (ff, 1.62 V, 125 C) | MHz/V |
| Kvco, every band code | vtune = vdd/2 +- 0.1 V, model (`make model-sweep`) | 83 (ff_hot) | 126 to 281 | 368 (ss_hot) | MHz/V |
| Supply pushing, trimmed | tt, 1.62 to 1.98 V, vtune 0.5 / 0.9 / 1.3 V (`make trim-supply`) | | 2.5 / -0.3 / 6.7 | | MHz/V |
| Varactor gate bias vvar / vvar_low | from iref, not from vdd | 0.857 / 0.545 (ff_cold) | 0.994 / 0.632 | 1.184 / 0.753 (ss_hot) | V |
| Output swing, trimmed | differential peak, vtune = vdd/2 | 0.657 (ss_hot) | 0.818 | 0.896 (ff_cold) | V |
| Supply current, trimmed | from vdd, enabled | 5.27 (ff_cold) | 7.16 | 9.25 (ss_hot) | mA |
| Phase noise at 1 MHz offset, trimmed | estimate, see below | -124.3 (ff_cold) | -122.0 | -118.9 (ss_hot) | dBc/Hz |
| Varactor FM noise at 1 MHz, trimmed | estimate, part of the phase noise above | -132.7 (ss_cold) | -131.2 | -129.8 (ss_hot) | dBc/Hz |
| Loaded tank Q, trimmed | at the oscillation frequency | 5.9 (ss_hot) | 9.3 | 15.4 (ff_cold) | |
| Start-up time t90 | from en, band code 15, amplitude code 0, 1 mV imbalance | 8.9 (ff_cold) | 10.6 | 16.5 (ss_hot) | ns |
| Swing settling to 1 % | from en, trimmed (`make settle`, ss_hot and ff_cold only) | 1.54 (ff_cold) | | 1.84 (ss_hot) | us |
| Frequency settling to 1 % / 0.05 % | from en, trimmed (`make settle`, ss_hot and ff_cold only) | 0.005 / 0.073 (ss_hot) | | 0.003 / 1.01 (ff_cold) | us |
| Model frequency error | band codes 0, 7, 8, 15 against the transistors | 0.60 (ff_cold) | 1.00 | 1.19 (ss_hot) | % |
| Core area | pair, bank and varactor pair, drawn | | 78,576 | | um^2 |

At the specification's start-up condition, ss_cold, t90 is 14.4 ns. The crossing ff_hot_rc_high
(fast process, 1.98 V, 125 C, resistors and capacitors high), which sign-off keeps as a sixth
corner, is the worst corner for a few rows: start-up 17.8 ns, Kvco 232 MHz/V, phase noise
-118.7 dBc/Hz and varactor FM noise -129.4 dBc/Hz.

The swing at tt falls from 0.860 V at -40 C to 0.710 V at 125 C (`make trim-temperature`),
because the tail bias tracks the spiral's loss with 2.7e-3/K against the metal's 3.5e-3/K.
The varactor gate biases come from 10 uA of iref in an n+ diffusion string, not from vdd, so
the supply moves the tuning curve only through the core's own junctions and the followers.
Their temperature coefficient follows the varactor's C-V, which keeps the curve in place from
-40 to 125 C.

Phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The trim bench takes the noise of the balanced pair, tail and
buffer from .noise at the operating point and forms Leeson's relation with the tank's loaded
Q. It then adds the FM noise of the varactor gates. Each gate group's share of Kvco is measured
by pushing and pulling its bias with a small bench current, and .noise gives the frequency
noise of both groups' gate common modes weighted by those shares, with every bias source's
noise (the string, its filters and the iref copies) included. At tt the Leeson part is
-122.6 dBc/Hz (noise factor 7.1) and the varactor FM part -131.2 dBc/Hz. At ss_hot, the worst
of the five corners, they are -119.3 and -129.8 dBc/Hz, with a loaded Q of 5.9. The bench's
own 10 kOhm vtune source resistor is made noiseless; in a system vtune comes from the loop
filter, whose noise adds through Kvco.

## Frequency per band code

The table gives the model's frequency at the ends of the specified tuning range for every band
code, with amplitude code 4, as minimum, typical (tt) and maximum over the five corners
(`make model-sweep`, doc/runs/model_sweep.txt). The model is within 1.19 % of the
transistors at band codes 0, 7, 8 and 15 at every corner (model_agreement). Adjacent codes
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
6. Store both codes. They are then held over supply and temperature.

Both functions raise an error on equal codes, codes out of range, values that are not finite
and positive, or a target that lies more than half a step outside the code range.

On the extracted core at tt the nominal die takes band code 6 and amplitude code 3. Ten
mismatch samples all take band code 6, with amplitude codes from 2 to 4, a trimmed swing of
0.788 to 0.824 V and at least 100 MHz of reach below and 95 MHz above 2.4 GHz
(`make trim-mismatch`). At the 20 crossings of process (tt, ss, ff, sf, fs), supply (1.62 and
1.98 V) and temperature (-40 and 125 C), with res and cap on the supply's side, the trimmed die
reaches at least 32.6 MHz below 2.4 GHz at vtune 0.3 V and 56.8 MHz above it at 1.5 V
(`make crossings`). From -40 to 125 C at tt the trimmed frequency at vtune 0.9 V moves by 6 MHz
(`make trim-temperature`). On the model, 100 dies with the spread of ten mismatch samples of the
bank, varactor, gate biases and tail were trimmed at each corner's process (`make trim-yield`).
Every die at every corner reaches 2.4 GHz inside vtune 0.3 to 1.5 V and inside 0.5 to 1.3 V,
both on the model as it stands and re-centred on the trimmed transistor die.

![Swing over temperature with the trimmed codes](plots/swing_temperature.png)

## Start-up and settling

From a rising en the tail turns on and the swing grows from the tank's imbalance. At the
specification's start-up condition, ss_cold (-40 C, 1.62 V) with band code 15 and amplitude
code 0, the swing reaches 90 % of its final value 14.4 ns after en rises from a 1 mV
imbalance; of the five corners ss_hot is the slowest, with 16.5 ns. The final swing keeps
settling slowly as the tail mirror's gate filter recovers from the enable edge: it is within
1 % after 1.84 us at ss_hot and 1.54 us at ff_cold (`make settle`). The frequency is within
1 % after 5 ns, and within 0.05 % after 73 ns at ss_hot and 1.01 us at ff_cold, as the varactor
gates recharge through their bias resistors.

![Start-up at ss_cold](plots/startup.png)

## Layout

![The drawn core](core_layout.png)

The drawn core (pair, bank and varactor pair) is 240 by 327 um, 78,576 um^2, with tp and tn
on two 20 um met4 and met5 buses down its axis. The spiral is not drawn: it is the tank model
of blocks/tank.spice, to be placed against the core's top edge. The bias, DAC, tail and buffer
are schematics with estimated wire loads, and ctrl goes through the stock OpenROAD flow as a
60 by 60 um block of 32 cells.

## Where the figures come from

Each figure names its run. The runs are of three kinds.

- **Extracted core.** The signoff run of `make test` at commit 38b9c95 (2026-12-25, SIGNOFF PASS
  on both configurations; its tables are build/signoff/nittank/spec/table.md and values.csv)
  simulates the core from its layout, extracted by Magic for capacitance only, with each
  transistor's fingers merged. The spiral, tail, DAC, bias, buffer and ctrl are schematics with
  estimated wire loads (blocks/wires.spice), and the spiral is a lumped model fitted to 2.0 nH
  and Q = 10 at 2.4 GHz. The records `make settle`, `make trim-mismatch`, `make trim-temperature`
  and `make trim-supply` run the same circuit (doc/runs).
- **Model.** `make model-sweep` and `make trim-yield` run model/nittank.va, with its parameters
  taken at each corner from block simulations of the same extracted core and schematics
  (doc/runs/model_sweep.txt and trim_yield.txt). The model follows the transistors' frequency
  within 1.19 % at band codes 0, 7, 8 and 15. Its swing is only a guide.
- **Layout.** DRC, LVS and area come from `signoff run signoff/core.toml` in the same `make test`.

The plots are drawn by scripts/datasheet_plots.py (`make datasheet`) from doc/runs and from the
signoff run's start-up waveform at ss_cold. The layout picture comes from scripts/layout_png.py.

## Limits not met

- **Frequency in the first 30 ns after enable.** The frequency that the steady-state benches
  read between 20 and 30 ns is 0.151 % above its value at 3 us at ss_hot and 0.138 % at
  ff_cold (`make settle`), against the 0.05 % that those windows are held to, because the
  varactor gates recharge over microseconds. A PLL tracks it. It is listed in signoff/pending.
- **Varactor oxide at vtune = vdd.** `make stress` reads 1.984 V from gate to well on the lower
  varactor group at ff_cold with the trimmed codes and vtune at 1.98 V, over the 1.98 V that the
  record holds the tank devices to. The gate is below the well there, so the oxide sees less
  than that figure, but no run shows how much. With amplitude code 7 and band code 0 the same
  device reads 2.380 V. It is listed in signoff/pending.
- **Phase noise** is an estimate, as above, not a periodic noise analysis.

Every binding and stretch row of the specification's locked limits is met in the signoff run
named above.
