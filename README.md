# Nittank

Nittank is a 2.4 GHz LC oscillator hard macro for SKY130, the local oscillator of an
industrial sensor-node radio. An NMOS cross-coupled pair drives a 2 nH centre-tapped
spiral, a 4-bit MIM bank sets the band, an AC-coupled pfet varactor pair fine-tunes, and
nfet source followers deliver a differential clock into the next stage. A 3-bit DAC sets
the tail current and with it the swing. Both codes are trimmed once at 27 C by a Python
procedure and then held over supply (1.62 to 1.98 V) and temperature (-40 to 125 C).

The tail bias tracks the spiral's loss. iref runs through a met1 replica resistor and an
OTA copies that voltage onto a poly resistor, so the DAC's unit current rises with metal
resistance (about 2.7e-3/K) and the swing stays inside 0.6 to 1.0 V over temperature with
one trim.

```
 vdd ────────────────┬──────────────────────────────┐
                     │ centre tap                   │
             ┌───────┴────────┐               ┌─────┴──────┐
             │ tank (model)   │ ── tp, tn ──> │ buffer     │ ──> outp, outn (50 fF each)
             └──┬──────────┬──┘               └────────────┘
   vtune ──> varactor pair     ┐
 sw, swb ──> bank (4-bit MIM)  ├─ core
             cross-coupled pair┘
                 │ tail
             tail mirror (cascoded) <── dac (3-bit) <── bias <── iref (50 uA)
 en, band[3:0], amp[2:0] ──> ctrl (standard cells) ──> sw, swb, dac_on, dac_onb, tail_en, tail_enb
```

## Ports

The top subcircuit is `nittank vdd vss iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn`
in blocks/nittank.spice.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| iref | in | reference current, 50 uA into the pin; without it the macro draws only leakage |
| en | in | enable, active high; switches the tail cascode and the buffer sinks |
| band[3:0] | in | band code; frequency falls as the code rises |
| amp[2:0] | in | amplitude code; swing rises with the code |
| vtune | in | fine tune, 0 to vdd; frequency rises with vtune |
| outp, outn | out | buffered differential clock |

## Results

Every figure below is from the schematic blocks (no layout is drawn yet), made by the
whole `signoff run signoff/nittank.toml` of `make test` at the five corners of the
specification, on a clean clone. The worst corner is named. Each run leaves the same
table in build/signoff/nittank/spec/table.md. Phase noise is an estimate by Leeson's relation from .noise at the
balanced operating point and the tank's loaded Q, plus the varactor-bias FM term, because
ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst corner) | Status |
|---|---|---|---|
| tank_inductance | 1.95 to 2.05 nH | 2.000 nH (tt) | met, schematic |
| tank_q | 9.5 to 10.5 | 10.04 (tt) | met, schematic |
| function_typical_frequency | 2.1 to 2.7 GHz | 2.288 GHz (tt) | met, schematic |
| function_typical_swing | at least 0.3 V | 0.783 V (tt) | met, schematic |
| function_frequency | 2.1 to 2.7 GHz | 2.183 (ss_cold) to 2.417 GHz | met, schematic |
| function_swing | at least 0.3 V | 0.674 V (ss_hot) | met, schematic |
| band_top | at least 2.7 GHz | 2.913 GHz (ss_cold) | met, schematic |
| band_bottom | at most 2.1 GHz | 2.057 GHz (ff_hot) | met, schematic |
| band_monotonic, with 10 mismatch samples | at least 0 LSB | 0.998 LSB (tt sample 5) | met, schematic |
| amplitude_monotonic, with 10 mismatch samples | at least 0 LSB | 0.790 LSB (tt sample 4) | met, schematic |
| tune_reach_low | at most 2.4 GHz | 2.374 GHz (tt) | met, schematic |
| tune_reach_high | at least 2.4 GHz | 2.504 GHz (ff_cold) | met, schematic |
| swing | 0.6 to 1.0 V | 0.665 (ss_hot) to 0.854 V | met, schematic |
| supply_current | at most 12 mA | 7.11 mA (tt) | met, schematic |
| phase_noise | at most -105 dBc/Hz | -122.7 dBc/Hz (tt), estimate | met, schematic |
| startup_time | at most 200 ns | 15.2 ns (ss_cold) | met, schematic |
| startup_every_corner | at most 400 ns | 17.8 ns (ss_hot) | met, schematic |
| bias_stability | at least 45 deg | 63.9 deg (ss_cold) | met, schematic |
| phase_noise_stretch | at most -112 dBc/Hz | -119.1 dBc/Hz (ss_hot), estimate | met, schematic (stretch) |
| tune_reach_low_stretch | at most 2.4 GHz at 0.5 V | 2.382 GHz (tt) | met, schematic (stretch) |
| tune_reach_high_stretch | at least 2.4 GHz at 1.3 V | 2.444 GHz (ff_cold) | met, schematic (stretch) |
| model_agreement, logic, flow | | | not built yet |

Rows that the specification states on extracted transistors are judged on the schematic
until the core layout exists. signoff/pending lists every row that is not met and every
part of the specification that is not built yet, and CI prints it.

## Use

Two commands do the whole set-up on a fresh machine with the tools below on PATH:

    make typical      # the main job: the whole circuit at the typical corner
    make test         # the tests: pytest, then signoff run on signoff/nittank.toml

Both install the Python packages of requirements.txt (scipy, scikit-rf, pytest) and build
ctrl from rtl/ctrl.sv first. The recorded runs, too long for CI, are make targets that
write their results, failures too, under doc/runs: `make varactor-cv`, `make tune-sweep`,
`make startup-pair`, `make bias-step` and `make stress`.

Required tools: ngspice 45, Yosys with read_slang, the SKY130 kit under $PDK_ROOT, Python
3.11 with numpy, and `signoff`, the project's sign-off command. signoff runs every bench at
each corner and compares the locked limits. Only its last line SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| blocks | one SPICE subcircuit a block; bank.spice is written by scripts/bank_gen.py |
| rtl | ctrl.sv, synthesised by scripts/ctrl_synth.tcl and netlisted by scripts/ctrl_spice.py |
| benches | ngspice decks of the benches |
| nittank | inductor extractor, trim procedure, waveform figures, phase-noise estimate, command benches |
| signoff | the locked limits, the configuration and the pending list |
| tests | pytest tests, their cases and the planted fault |
| doc | design review, design notes and recorded runs |
