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
| Frequency, band code 0 | vtune = vdd/2, amplitude code 4 | 2.856 (ss_cold) | 2.929 | 3.015 (ff_hot) | GHz |
| Frequency, band code 15 | vtune = vdd/2, amplitude code 4 | 1.805 (ss_hot) | 1.905 | 2.009 (ff_hot) | GHz |
| Frequency, band code 8 | vtune = vdd/2, amplitude code 4 | 2.151 (ss_cold) | 2.242 | 2.349 (ff_hot) | GHz |
| Frequency, trimmed | vtune = 0.3 V | 2.298 (ff_hot) | 2.338 | 2.338 (tt) | GHz |
| Frequency, trimmed | vtune = 1.5 V | 2.411 (ff_cold) | 2.490 | 2.490 (tt) | GHz |
| Kvco, trimmed | mean over vtune 0.5 to 1.3 V | 73 (ff_cold) | 139 | 185 (ss_hot) | MHz/V |
| Kvco, every band code | vtune = vdd/2 +- 0.1 V, model (`make model-sweep`) | 31 (ss_cold) | 58 to 213 | 236 (ff_hot) | MHz/V |
| Supply pushing, trimmed | tt, 1.62 to 1.98 V, vtune 0.3 / 0.5 / 1.3 V (`make trim-supply`) | | -7 / -15 / -147 | | MHz/V |
| Output swing, trimmed | differential peak, vtune = vdd/2 | 0.659 (ss_hot) | 0.789 | 0.858 (ff_cold) | V |
| Supply current, trimmed | from vdd, enabled | 5.47 (ff_cold) | 7.15 | 9.24 (ss_hot) | mA |
| Phase noise at 1 MHz offset, trimmed | estimate, see below | -125.3 (ff_cold) | -122.4 | -119.1 (ss_hot) | dBc/Hz |
| Loaded tank Q, trimmed | at the oscillation frequency | 5.9 (ss_hot) | 9.1 | 14.6 (ff_cold) | |
| Start-up time t90 | from en, band code 15, amplitude code 0, 1 mV imbalance | 9.1 (ff_cold) | 11.1 | 16.6 (ss_hot) | ns |
| Swing settling to 1 % | from en, trimmed (`make settle`, ss_hot and ff_cold only) | 1.60 (ff_cold) | | 1.84 (ss_hot) | us |
| Frequency settling to 1 % / 0.05 % | from en, trimmed (`make settle`, ss_hot and ff_cold only) | 0.003 / 0.82 (ff_cold) | | 0.005 / 1.28 (ss_hot) | us |
| Model frequency error | band codes 0, 7, 8, 15 against the transistors | 0.29 (tt) | 0.29 | 0.72 (ss_hot) | % |
| Core area | pair, bank and varactor pair, drawn | | 62,904 | | um^2 |

At the specification's start-up condition, ss_cold, t90 is 14.6 ns. The crossing ff_hot_rc_high
(fast process, 1.98 V, 125 C, resistors and capacitors high), which sign-off keeps as a sixth
corner, is the worst corner for a few rows: band code 15 at 1.792 GHz, start-up 19.0 ns and
supply current 9.33 mA.

The swing at tt falls from 0.860 V at -40 C to 0.710 V at 125 C (`make trim-temperature`),
because the tail bias tracks the spiral's loss with 2.7e-3/K against the metal's 3.5e-3/K.
Supply pushing follows the varactor gate bias, which is 0.8 vdd: a supply step moves the
tuning curve by 0.8 of it in vtune, so the pushing is about -0.8 Kvco at the tune point.

Phase noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The trim bench takes the noise of the balanced pair, tail and
buffer from .noise at the operating point, forms Leeson's relation with the tank's loaded Q,
and adds the FM noise of the varactor gate-bias resistors through Kvco. At tt the Leeson part
is -122.7 dBc/Hz (noise factor 6.8) and the varactor FM part -134.3 dBc/Hz. At ss_hot, the
worst corner, they are -119.3 and -131.6 dBc/Hz, with a loaded Q of 5.9. The bench's own
10 kOhm vtune source resistor is made noiseless; in a system vtune comes from the loop filter,
whose noise adds through Kvco.

## Frequency per band code

The table gives the model's frequency at the ends of the specified tuning range for every band
code, with amplitude code 4, as minimum, typical (tt) and maximum over the five corners
(`make model-sweep`, doc/runs/model_sweep.txt). The model is within 0.72 % of the
transistors at band codes 0, 7, 8 and 15 at every corner (model_agreement). Adjacent codes
overlap at every corner, so the trimmed code always has a neighbour within reach of vtune.

| Band code | f at vtune 0.3 V (GHz), min / tt / max | f at vtune 1.5 V (GHz), min / tt / max |
|---|---|---|
| 0 | 2.808 / 2.864 / 2.914 | 3.039 / 3.064 / 3.112 |
| 1 | 2.691 / 2.753 / 2.812 | 2.914 / 2.960 / 3.018 |
| 2 | 2.589 / 2.657 / 2.722 | 2.790 / 2.852 / 2.928 |
| 3 | 2.490 / 2.565 / 2.635 | 2.677 / 2.748 / 2.830 |
| 4 | 2.406 / 2.487 / 2.562 | 2.581 / 2.659 / 2.745 |
| 5 | 2.323 / 2.410 / 2.488 | 2.487 / 2.569 / 2.659 |
| 6 | 2.250 / 2.341 / 2.423 | 2.405 / 2.490 / 2.584 |
| 7 | 2.181 / 2.275 / 2.361 | 2.325 / 2.414 / 2.510 |
| 8 | 2.122 / 2.220 / 2.309 | 2.256 / 2.350 / 2.447 |
| 9 | 2.063 / 2.163 / 2.254 | 2.186 / 2.284 / 2.383 |
| 10 | 2.011 / 2.112 / 2.206 | 2.125 / 2.226 / 2.326 |
| 11 | 1.960 / 2.062 / 2.158 | 2.066 / 2.169 / 2.269 |
| 12 | 1.916 / 2.019 / 2.117 | 2.015 / 2.120 / 2.221 |
| 13 | 1.871 / 1.975 / 2.074 | 1.964 / 2.070 / 2.172 |
| 14 | 1.831 / 1.936 / 2.035 | 1.918 / 2.026 / 2.127 |
| 15 | 1.792 / 1.897 / 1.997 | 1.874 / 1.982 / 2.083 |

![Frequency against vtune for every band code](plots/tuning.png)

## Trim

The band and amplitude codes are trimmed once per die on the tester, at 27 C and 1.8 V, with
vtune held at 1.1 V, the centre of the tuning curve in frequency. The tuning curve is flat below
mid-rail and steep above it, so a die trimmed at mid-rail would keep less than half a band step
of reach downwards. nittank/trim.py holds the procedure.

1. Power the die at 1.8 V and 27 C, apply 50 uA to iref, set vtune to 1.1 V and raise en.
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
mismatch samples all take band code 6, with amplitude codes from 1 to 4 and a trimmed swing of
0.752 to 0.787 V (`make trim-mismatch`). On the model, 100 dies with the bank, varactor and
tail spread of ten mismatch samples were trimmed at each corner's process (`make trim-yield`).
Every die at tt, ss_cold, ss_hot and ff_hot reaches 2.4 GHz inside vtune 0.3 to 1.5 V and inside
0.5 to 1.3 V. At ff_cold 81 of 100 reach it inside 0.3 to 1.5 V and 4 of 100 inside 0.5 to 1.3 V
(see Limits not met).

![Swing over temperature with the trimmed codes](plots/swing_temperature.png)

## Start-up and settling

From a rising en the tail turns on and the swing grows from the tank's imbalance. At the
specification's start-up condition, ss_cold (-40 C, 1.62 V) with band code 15 and amplitude
code 0, the swing reaches 90 % of its final value 14.6 ns after en rises from a 1 mV
imbalance; of the five corners ss_hot is the slowest, with 16.6 ns. The final swing keeps
settling slowly as the tail mirror's gate filter recovers from the enable edge: it is within
1 % after 1.84 us at ss_hot and 1.60 us at ff_cold (`make settle`). The frequency is within
1 % after 5 ns and within 0.05 % after 1.28 us at ss_hot, as the varactor gates recharge
through their 1.1 MOhm bias.

![Start-up at ss_cold](plots/startup.png)

## Layout

![The drawn core](core_layout.png)

The drawn core (pair, bank and varactor pair) is 240 by 262 um, 62,904 um^2, with tp and tn
on two 20 um met4 and met5 buses down its axis. The spiral is not drawn: it is the tank model
of blocks/tank.spice, to be placed against the core's top edge. The bias, DAC, tail and buffer
are schematics with estimated wire loads, and ctrl goes through the stock OpenROAD flow as a
60 by 60 um block of 32 cells.

## Where the figures come from

Each figure names its run. The runs are of three kinds.

- **Extracted core.** The signoff run of `make test` at commit 45d735e (2026-12-25, SIGNOFF PASS
  on both configurations; its tables are build/signoff/nittank/spec/table.md and values.csv)
  simulates the core from its layout, extracted by Magic for capacitance only, with each
  transistor's fingers merged. The spiral, tail, DAC, bias, buffer and ctrl are schematics with
  estimated wire loads (blocks/wires.spice), and the spiral is a lumped model fitted to 2.0 nH
  and Q = 10 at 2.4 GHz. The records `make settle`, `make trim-mismatch`, `make trim-temperature`
  and `make trim-supply` run the same circuit (doc/runs).
- **Model.** `make model-sweep` and `make trim-yield` run model/nittank.va, with its parameters
  taken at each corner from block simulations of the same extracted core and schematics
  (doc/runs/model_sweep.txt and trim_yield.txt). The model follows the transistors' frequency
  within 0.72 % at band codes 0, 7, 8 and 15. Its swing is only a guide: at band code 8 it reads
  0.71 V against 0.75 V at tt.
- **Layout.** DRC, LVS and area come from `signoff run signoff/core.toml` in the same `make test`.

The plots are drawn by scripts/datasheet_plots.py (`make datasheet`) from doc/runs and from the
signoff run's start-up waveform at ss_cold. The layout picture comes from scripts/layout_png.py.

## Limits not met

- **Fine tune 0.5 to 1.3 V at ff_cold (stretch).** With the trimmed code the frequency at 1.3 V
  is 2.371 GHz at ff_cold, under 2.4 GHz; the other four corners reach it. This stretch row of
  the specification gates nothing, and it is listed in signoff/pending.
- **Trim yield at ff_cold.** The model's trim over 100 mismatch dies reaches 2.4 GHz inside
  vtune 0.3 to 1.5 V on 81 dies at ff_cold, and inside 0.5 to 1.3 V on 4. The nominal die
  meets the specification's row there with 10.6 MHz to spare (2.411 GHz at 1.5 V). The other
  corners keep every die. It is listed in signoff/pending.
- **Frequency in the first 30 ns after enable.** The frequency that the steady-state benches
  read between 20 and 30 ns is 0.143 % above its value at 3 us at ss_hot, against the 0.05 %
  that those windows are held to, because the varactor gates recharge over microseconds. A PLL
  tracks it. It is listed in signoff/pending.
- **Phase noise** is an estimate, as above, not a periodic noise analysis.

Every binding row of the specification's locked limits is met in the signoff run named above;
the stretch row in the first item is printed as missed.
