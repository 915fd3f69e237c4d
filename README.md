# Nittank

Nittank is a 2.4 GHz LC oscillator hard macro for SKY130, the local oscillator of an
industrial sensor-node radio. An NMOS cross-coupled pair drives a 2 nH centre-tapped
spiral, a 4-bit MIM bank sets the band, an AC-coupled pfet varactor pair fine-tunes, and
nfet source followers deliver a differential clock into the next stage. A divide-by-two
quadrature stage on that clock gives the radio's I and Q mixers their LO at half the
frequency. A 3-bit DAC sets the tail current and with it the swing. Both codes are trimmed once at 27 C by a Python
procedure and then held over supply (1.62 to 1.98 V) and temperature (-40 to 125 C).

The tail bias tracks the spiral's loss. iref runs through a met1 replica resistor and an
OTA copies that voltage onto a poly resistor, so the DAC's unit current rises with metal
resistance (about 2.7e-3/K) and the swing stays inside 0.6 to 1.0 V over temperature with
one trim. Because the varactor gates are AC-coupled, the swing also moves the frequency, so the
tail mirror's gate sits behind a filter with its corner near 13.6 kHz, which keeps the bias and
DAC noise at 1 MHz off the frequency.

The varactor pfets have their sources and drains on vss and their wells on vtune, so they
never invert and their capacitance falls steadily as vtune rises. Their gates are AC-coupled
to the tank in two groups (54 and 18 units a side) biased 0.43 V apart, which
straightens the tuning curve over 0.3 to 1.5 V. Both biases come from 10 uA of iref in an n+
diffusion string, so they do not follow vdd, and the diffusion's temperature coefficient
follows the varactor's C-V.

```
 vdd ────────────────┬──────────────────────────────┐
                     │ centre tap                   │
             ┌───────┴────────┐               ┌─────┴──────┐
             │ tank (model)   │ ── tp, tn ──> │ buffer     │ ──> outp, outn (50 fF each)
             └──┬──────────┬──┘               └─────┬──────┘
                                                    └──> divider ──> lo_ip, lo_in, lo_qp, lo_qn
   vtune ──> varactor pair     ┐
 sw, swb ──> bank (4-bit MIM)  ├─ core
             cross-coupled pair┘
                 │ tail
             tail mirror (cascoded) <── dac (3-bit) <── bias <── iref (50 uA)
 en, band[3:0], amp[2:0], lo_en ──> ctrl (standard cells) ──> sw, swb, dac_on, dac_onb, tail_en, tail_enb,
                                                                lo_on, lo_onb
```

The divider is two CML latches in a master-slave loop on poly loads. It takes its clock from
outp and outn through small MIM couplers with a bias of its own, since the followers' outputs sit
near vdd - 0.93 V, and puts about 23 fF on each of them beside the next stage's 50 fF. I comes
from the master and Q from the slave, a quarter of the LO period behind. The divider runs only
while both en and lo_en are high.

## Ports

The top subcircuit is `nittank vdd vss iref en band0 band1 band2 band3 amp0 amp1 amp2 vtune outp outn
lo_en lo_ip lo_in lo_qp lo_qn` in blocks/nittank.spice.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| iref | in | reference current, 50 uA into the pin; without it the macro draws only leakage |
| en | in | enable, active high; switches the tail cascode and the buffer sinks |
| band[3:0] | in | band code; frequency falls as the code rises |
| amp[2:0] | in | amplitude code; swing rises with the code |
| vtune | in | fine tune, 0 to vdd; frequency rises with vtune |
| outp, outn | out | buffered differential clock |
| lo_en | in | divider enable, active high, gated with en in ctrl |
| lo_ip, lo_in | out | differential I at half the oscillator frequency, into 30 fF a pin |
| lo_qp, lo_qn | out | differential Q, a quarter period behind I |

## Results

Every figure below comes from the whole `signoff run` of both configurations in `make test`
at commit 54a2ad4, SIGNOFF PASS on both. The worst corner is named: the specification's five
and ff_hot_rc_high (fast process, 1.98 V, 125 C, res and cap high), a crossing kept as a corner
of every row since it once stopped the start-up bench. Each run leaves the same tables in
build/signoff/nittank/spec/table.md and build/signoff/core/spec/table.md. The core (pair,
bank, varactor pair) is simulated from its extracted layout, capacitance only; the tank model,
tail, DAC, bias, buffer, divider and ctrl are still schematics with estimated wire loads
(blocks/wires.spice). Every whole-circuit bench runs with lo_en high, so the divider draws its
current and loads the followers in every oscillator row. The trim bench judges the trimmed die at its lock point, the vtune at
which it makes 2.4 GHz, since that is where a loop holds it. Phase noise there is an estimate
by Leeson's relation from .noise at the balanced operating point and the tank's loaded Q, plus
the FM terms of the varactor gates and of the tail current's noise through the swing, because
ngspice has no periodic noise analysis.

| Row | Limit | Figure (worst corner) | From |
|---|---|---|---|
| tank_inductance | 1.95 to 2.05 nH | 2.000 nH (tt) | tank model |
| tank_q | 9.5 to 10.5 | 10.04 (tt) | tank model |
| function_typical_frequency | 2.1 to 2.7 GHz | 2.288 GHz (tt) | extracted core |
| function_typical_swing | at least 0.3 V | 0.739 V (tt) | extracted core |
| function_frequency | 2.1 to 2.7 GHz | 2.149 (ss_hot) to 2.407 GHz | extracted core |
| function_swing | at least 0.3 V | 0.634 V (ss_hot) | extracted core |
| band_top | at least 2.7 GHz | 2.876 GHz (ss_hot) | extracted core |
| band_bottom | at most 2.1 GHz | 2.066 GHz (ff_cold) | extracted core |
| band_monotonic | at least 0 LSB | 0.980 LSB (ff_cold) | extracted core |
| band_monotonic_mismatch, 10 samples | at least 0 LSB | 0.981 LSB (tt sample 7) | extracted core |
| amplitude_monotonic | at least 0 LSB | 0.977 LSB (ss_hot) | schematic |
| amplitude_monotonic_mismatch, 10 samples | at least 0 LSB | 0.870 LSB (tt sample 10) | schematic |
| tune_reach_low | at most 2.4 GHz | 2.329 GHz (ff_cold) | extracted core |
| tune_reach_high | at least 2.4 GHz | 2.457 GHz (ss_hot) | extracted core |
| swing | 0.6 to 1.0 V | 0.697 (ff_hot) to 0.850 V | extracted core |
| supply_current | at most 12 mA | 8.81 mA (tt), divider enabled | extracted core |
| phase_noise | at most -105 dBc/Hz | -122.2 dBc/Hz (tt), estimate | extracted core |
| startup_time | at most 200 ns | 11.3 ns (ss_cold) | extracted core |
| startup_every_corner | at most 400 ns | 11.3 ns (ff_hot_rc_high) | extracted core |
| bias_stability | at least 45 deg | 62.6 deg (ss_cold) | schematic |
| core_band_top (signoff/core.toml) | at least 2.7 GHz | 2.883 GHz (ss_cold) | extracted core |
| phase_noise_stretch | at most -112 dBc/Hz | -119.7 dBc/Hz (ff_hot_rc_high), estimate | extracted core (stretch, met) |
| tune_reach_low_stretch | at most 2.4 GHz at 0.5 V | 2.369 GHz (ff_hot) | extracted core (stretch, met) |
| tune_reach_high_stretch | at least 2.4 GHz at 1.3 V | 2.442 GHz (ss_hot) | extracted core (stretch, met) |
| model_agreement | at most 2 % | 1.16 % (ff_hot_rc_high) | model against extracted core |
| logic_bench | 0 errors | 0 | RTL in Icarus around the model |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow_routing | 0 violations | 0 | stock OpenROAD flow, sky130hd |
| flow_slack_slow | at least 0 ns | 4.34 ns (ss_n40C_1v60, 5 % derate) | stock OpenROAD flow |
| flow_slack_fast | at least 0 ns | 6.76 ns (ff_n40C_1v95, 5 % derate) | stock OpenROAD flow |
| fine_tune_kvco (own) | 140 to 250 MHz/V | 168 (ff_hot) to 196 MHz/V (ff_hot_rc_high) | extracted core |
| fine_tune_kvco_lock (own) | at most 250 MHz/V | 239.5 MHz/V (ff_cold) | extracted core |
| fine_tune_reach_low (own) | at least 15 MHz | 70.8 MHz (ff_cold) | extracted core |
| fine_tune_reach_high (own) | at least 15 MHz | 56.5 MHz (ss_hot) | extracted core |
| varactor_fm_noise (own) | at most -128 dBc/Hz | -129.1 dBc/Hz (ss_cold), estimate | extracted core |
| gate_bias_headroom (own) | at most 1.37 V at 1.62 V | 1.184 V (ss_hot) | schematic bias, extracted core |
| quadrature_phase_error (own) | at most 2 deg | 0.008 deg (ff_cold) | schematic divider and buffer |
| quadrature_phase_error_mismatch (own), 10 samples | at most 3 deg | 1.78 deg (tt sample 10) | schematic divider and buffer |
| quadrature_balance (own) | within 0.5 dB | 0.001 dB (ss_hot) | schematic divider and buffer |
| quadrature_swing_i, quadrature_swing_q (own) | at least 0.4 V | 0.558 V (ff_hot) | schematic divider and buffer |
| divider_current (own) | at most 2.5 mA | 1.56 mA (tt) | schematic divider |
| divider_input_capacitance (own) | at most 30 fF | 23.5 fF (ss_hot) | schematic divider |
| divider_start (own) | at most 20 ns | 11.5 ns (ss_hot) | schematic divider and buffer |
| divider_off_current (own) | at most 1 uA | 0.005 uA (tt) | schematic divider |
| lo_ratio (own) | 1.99 to 2.01 | 2.000 at every corner | extracted core |
| lo_phase_error (own) | at most 2 deg | 0.042 deg (ss_hot) | extracted core |
| model_lo_agreement (own) | at most 2 % | 1.16 % (ff_hot_rc_high), printed by the model bench of this run; the row was added after it, and CI at 4d2a80c judged it at 1.163 % | model against extracted core |

The rows marked own are the project's budgets beyond the specification's rows, in
signoff/nittank.toml: the fine tune and its noise, read from the trim bench, and the quadrature
divider, read from its own benches and the function bench. The FM budget holds the varactor
gates' noise and the tail current's noise through the swing together, at the lock point; the
tail's gate filter (a corner near 13.6 kHz) and the varactor's doubled gate feeds (2.53 and
4.78 MOhm a side) brought it from -115.6 to -130.7 dBc/Hz at the worst corner at 46ec67a, and
with the divider running it reads -129.1 dBc/Hz at ss_cold, where the swing path now dominates.
The budgets that need runs CI does not make are shown by recorded runs: at all 20
crossings of process, supply and temperature, with the divider running, the trimmed die keeps at
least 63.9 MHz of reach at 0.3 V and 49.2 MHz at 1.5 V, with a mean Kvco from 144 to 204 MHz/V,
a local Kvco at the lock point of at most 247.2 MHz/V, FM noise at most -128.05 dBc/Hz (fs,
1.62 V, -40 C, 0.05 dB inside the budget) and the upper gate bias at most 1.292 V at 1.62 V
(`make crossings`, at 05e0fc0). `make noise-contributors` gives each
block's share of the tank noise current and of the FM term at tt and ff_hot. Supply pushing
(2.5, -0.3 and 6.7 MHz/V at vtune 0.5, 0.9 and 1.3 V, `make trim-supply`) and the model's trim
yield (100 of 100 dies at every corner, `make trim-yield`) were recorded at 38b9c95, before the
tail and gate-feed changes, and were not run again.

Steady-state benches start with en high in the operating point. From an enable step after a long
power-down the tail current is within 1 % after 0.26 to 1.75 us (`make tail-enable`), because a
switch bypasses the tail's gate filter for a few microseconds after tail_en rises, and the trimmed
die's swing is within 1 % after 0.22 us at ss_hot and 0.17 us at ff_cold (`make settle`, at
1ea0687). After a power-down of a few microseconds the switch does not act and the tail current
fails that figure, settling through the gate filter over tens of microseconds. The frequency then
drifts by up to 0.15 % over microseconds while the varactor gates recharge, which a PLL tracks;
signoff/pending lists it against the 0.05 % the benches' windows are held to. After iref
arrives the tail current needs 60 to 77 us to settle within 1 % (`make iref-start`).

The core's DRC is clean in both of signoff's decks and its LVS matches. Its area is
78,576 um^2 (core.area_um2 of the same run), 240 by 327 um. The four planted faults of the
whole circuit (the band MSB drawn as four units, amplitude bit 2 as two DAC units, the divider's
master load at half its length, and two bank bits swapped in ctrl) and the core's dropped via
are each caught. signoff/pending lists what is not met or not built, and CI prints it: the
frequency drift after enable described above; the bias, DAC and tail, whose locked cells are
not drawn yet; and an artefact of the extraction that puts about 1.4 pF of invented junction
between vss and vtune, with `make vtune-load` standing in.

doc/datasheet.md describes the macro to an integrator, with its characteristics over the
corners, the trim procedure and plots made by `make datasheet`.

The Verilog-A model (model/nittank.va) is the oscillator and the divider as their equations,
the divider's latches written with tanh since OpenVAF has no transition or timer. The model bench
takes its parameters at each corner from block simulations of the extracted core and the
schematics, and compares its frequency with the transistors at band codes 0, 7, 8 and 15, and
its LO frequency at band codes 0 and 15. The logic bench runs rtl/ctrl.sv in Icarus through
ngspice's d_cosim around the model and checks the drives, the band and amplitude order, the
enable, the start-up and lo_en: no LO while en or lo_en is low, and I and Q at half the
oscillator frequency with Q a quarter period behind I while both are high. The reset
test powers ctrl up in Icarus with every input unknown. scripts/flow.py takes ctrl through
the stock OpenROAD flow to a routed 60 by 60 um block and times it at the slow and fast
Liberty corners with a 5 % derate.

## Layout

![The drawn core](doc/core_layout.png)

The core is one cell drawn by layout/core.tcl from the kit's Magic device generators. It is
mirror-symmetric about a vertical axis, with tp on the left and tn on the right. The tank
nodes run down the axis as two 20 um buses of met4 and met5 stitched by via4, from the edge
that faces the spiral (the top) through three blocks: the cross-coupled pair, the bank and
the varactor pair. The pair's 24 two-finger units form one common-centroid row
(BAAB BAAB BAAB, ABBA ABBA ABBA) with shorted dummies at both ends. Each bank unit's two
MIMs sit mirrored on either side of the axis with the switch halves between them, and each
bit's units are placed about the array's centre. The varactor's five coupling MIMs a side
stand in one column next to the buses, three for the upper group above two for the lower, with
each group's pfet array beside its own MIMs and the two gate-bias strings outboard. The
picture is made by scripts/layout_png.py from the built GDS (`make doc/core_layout.png`).

The extraction is capacitance only, so the buses' series resistance is shown by hand in
doc/design_notes.md (0.25 Ohm differential at ss_hot, against a 0.3 Ohm budget).

## Use

Two commands do the whole set-up on a fresh machine with the tools below on PATH:

    make typical      # the main job: the whole circuit at the typical corner
    make test         # the tests: pytest, then signoff run on signoff/nittank.toml and signoff/core.toml

Both install the Python packages of requirements.txt (scipy, scikit-rf, pytest) and run
`make build` first, which synthesises ctrl from rtl/ctrl.sv, draws the core with Magic
from layout/core.tcl (build/layout/core.gds), extracts it with `signoff extract`, merges
each transistor's fingers into one device for the whole-circuit benches
(scripts/merge_fingers.py) and compiles the Verilog-A model with OpenVAF
(build/model/nittank.osdi). The recorded runs, too long for CI, are make targets that
write their results, failures too, under doc/runs: `make varactor-cv`, `make tune-sweep`,
`make startup-pair`, `make bias-step`, `make stress`, `make settle`,
`make block-crossings`, `make crossings`, `make trim-mismatch`, `make loaded-q`,
`make trim-temperature`, `make trim-supply`, `make lo-bands` (the whole circuit at every band
code with lo_en high), `make lo-sensitivity` (the least clock swing that the divider divides,
1 to 4 GHz), `make lo-toggle` (lo_en falling and rising while the oscillator runs),
`make schematic-views` (the trim and model
benches on the schematic core at tt), `make iref-start` (the tail current from iref's
arrival), `make tail-enable` (the tail current from tail_en), `make vtune-load` and `make vtune-load-schematic` (the fine-tune pin's load on both
core views), `make noise-contributors` (each block's share of the noise at the lock point),
and on the model `make model-sweep` and `make trim-yield`. `make crossings` runs the trim bench at the 20 crossings of process,
supply and temperature, with res and cap on the supply's side, and closes with each
crossing's codes, reach and Kvco and the least reach at each end; `make block-crossings`
runs the shorter block benches at six crossings. Both crossing records and the trim's
mismatch samples use scripts/records.toml, which adds corners and a sampled row to the
sign-off configuration and which CI does not run. `make datasheet` draws the datasheet's
plots from the recorded runs and the last signoff run (it needs matplotlib, from
requirements-doc.txt).

CI (.ci/run) installs what it needs, builds from source and runs `make test`; on a clean clone
with an empty HOME it took 983 s of wall time on 8 cores at commit 4d2a80c, with the divider's
benches and every whole-circuit bench running the divider, against 1,057 s before the divider
(5f0488a, with a recorded run sharing the machine for its first minutes). The divider's own
benches take about 8 s a corner.

Required tools: ngspice 45 with its d_cosim code model and Icarus Verilog (the logic
bench), Icarus Verilog 13, OpenVAF, Yosys with read_slang, Magic with the SKY130 kit under
$PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME with its sky130hd platform, Python 3.11
with numpy, and `signoff`, the project's sign-off command. signoff
runs every bench at each corner, checks the core's DRC and LVS and compares the locked
limits. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| blocks | one SPICE subcircuit a block; bank.spice is written by scripts/bank_gen.py |
| layout | core.tcl, the Magic script that draws the core from the kit's device generators |
| rtl | ctrl.sv, synthesised by scripts/ctrl_synth.tcl and netlisted by scripts/ctrl_spice.py |
| model | nittank.va, the Verilog-A model with the macro's ports |
| flow | the stock OpenROAD flow's configuration, constraints and timing script for ctrl (scripts/flow.py runs it) |
| benches | ngspice decks of the benches, and ctrl's reset test and d_cosim wrapper |
| nittank | inductor extractor, trim procedure, waveform figures, phase-noise estimate, model and logic benches, command benches |
| signoff | the locked limits, the configurations of the whole circuit and of the drawn core, and the pending list |
| tests | pytest tests, their cases and the planted faults |
| doc | datasheet, design review, design notes, recorded runs and plots |
