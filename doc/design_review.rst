Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete failing cases through it. The plan carries the fixes. This table keeps
each finding, its severity, the fix and the test or run that covers it. Cases R10 and
R11 came from a second reading of the plan and the specification after the first
circuit existed, R12 to R19 from a review of the first circuit's waveforms and
netlists and of the layout plan, and R20 to R28 from a review of the drawn core, the model
and the datasheet, with the trim bench run at crossings of process against supply and
temperature, and of the plan for the fine tune and the quadrature stage. R29 to R39 came from
a review of the two-group varactor and of the plans for phase noise at the lock point and for
drawing the current path. R40 came from runs of the tail with a short power-down.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the varactor gates on the tank at vdd and the wells on vtune, the pfets stay in
       accumulation over the whole tune range, so Kvco is near zero below 1.1 V and a die
       trimmed to 2.42 GHz misses tune_reach_low.
     - Serious
     - Gates AC-coupled through 7.3 pF of MIM a side and biased through 1.2 MOhm of
       res_high_po. The bias is 0.8 vdd rather than the planned 1.1 V, because the C-V
       curve moves with corner and at 1.1 V Kvco reached zero at vtune 1.5 V. R20 and R21
       later replaced this bias and the varactor's connection.
     - ``make varactor-cv`` (doc/runs/varactor_cv.txt), ``make tune-sweep``
       (doc/runs/tune_sweep.txt, extracted core: Kvco over 0.3 to 1.5 V is at least
       23.5, 22.7 and 26.5 MHz/V at tt, ss_cold and ff_hot; at ff_hot it turns negative
       above 1.8 V),
       rows tune_reach_low and tune_reach_high
   * - R2
     - The 1 mV start-up imbalance rings away before the tail has gain, and an ``.ic`` on
       tp and tn without ``uic`` drives DC current through the spiral, a kick of about 8 mV.
     - Serious
     - en switches the tail at the cascode gate and the buffer through series switches,
       while the bias stays settled. The startup bench takes the operating point with en
       low, then starts the transient with ``uic`` from that state plus 1 mV across tp and
       tn, so no inductor current flows at t = 0.
     - startup bench (prints il_diff_t0_ua, 0.025 uA at 1 mV), ``make startup-pair``
       (doc/runs/startup_pair.txt, extracted core: at tt t90 is 11.08 ns at 1 mV and
       14.08 ns at 0.1 mV, 3.00 ns apart against 2.44 ns for the 1.06 ns growth time
       constant times ln 10)
   * - R3
     - Breaking the bias loop at the OTA output, a high-impedance node, overstates the loop
       gain about ninefold.
     - Serious
     - The loop is broken at the OTA's feedback input fb, a gate, which is a port of the
       bias block that the top level ties to vx.
     - stability bench (row bias_stability), ``make bias-step`` (doc/runs/bias_step.txt)
   * - R4
     - At ff_cold an off bank bit whose plates follow the tank swing reaches about 2.7 V
       with its switch gate at 0 V, and a DC-coupled varactor sees 2.5 V.
     - Serious
     - Off plates are held near vdd/2 through high-value poly, on plates sit 30 mV above
       vss, and the varactor is AC-coupled.
     - ``make stress`` (doc/runs/stress.txt)
   * - R5
     - The every-corner start-up row had no margin at ss_hot with amplitude code 0.
     - Serious
     - The row reads start-up as t90 within the 500 ns run; the DAC covers 0.69 to 1.23 of
       the typical trimmed current.
     - rows startup_every_corner and startup_time
   * - R6
     - A lone-maximum frequency row can pass on a dead oscillator ringing down after a
       large initial condition.
     - Minor
     - A bench prints a frequency only where the same window swings at least 0.3 V.
     - tests/test_waves.py (test_dead_oscillator_has_no_frequency), function, band and
       trim benches
   * - R7
     - The trim accepted a flat or reversed response.
     - Minor
     - nittank.trim raises on a slope that is not positive and on a code out of range.
     - tests/test_trim.py
   * - R8
     - Budget arithmetic (supply sum, LSB percentages).
     - Minor
     - Corrected in the plan.
     - none needed
   * - R9
     - The logic bench could not run the Verilog-A model in Icarus.
     - Minor
     - Self-checking bench in ngspice with ctrl in Icarus through d_cosim.
     - not built yet (signoff/pending, logic rows)
   * - R10
     - A dead oscillator passes both start-up rows: at ss_hot with a weak pair the 1 mV
       imbalance rings down, the swing at 500 ns is nil, and the waveform is above 90 % of
       that nil from the start, so t90 reads about 0 ns.
     - Serious
     - t90 is printed only when the final swing (mean envelope over the last 100 ns) is at
       least 0.3 V and its two halves agree within 5 %, and it is the last upward crossing
       of 90 %. Otherwise the bench fails.
     - tests/test_waves.py (test_dead_start_is_refused,
       test_settling_time_takes_the_last_upward_crossing), startup bench
   * - R11
     - The rows that the specification states on extracted transistors (band span, tune
       reach, swing, model agreement) are judged on the schematic core, which can pass
       where the wired core misses band_top.
     - Serious
     - A configuration of kind analog for the drawn core, with the band, trim and model
       benches on its extracted netlist, comes with the layout.
     - signoff/core.toml (DRC, LVS, core_band_top on the extracted core) and every row of
       signoff/nittank.toml, which simulates the extracted core
   * - R12
     - The function, band and trim benches read the circuit 20 to 40 ns after enable, while
       the swing is still falling. At ff_cold the output swing read 0.938 V at 30 ns and
       settles to 0.841 V, because the enable kicks the tail mirror's gate filter (0.6 us)
       and the cascode-gate reservoir.
     - Serious
     - Every steady-state bench starts from the operating point with en high; only the
       startup bench starts from enable. The frequency keeps a slower drift of its own: the
       varactor gates' average moves when the swing builds and recharges through the
       1.1 MOhm bias (about 1.1 MOhm times 6.8 pF, 7.5 us).
     - ``make settle`` (doc/runs/settle.txt, extracted core, trimmed codes, 3 us): swing in
       the benches' windows within 0.44 % of the 3 us value at ss_hot and 0.29 % at
       ff_cold; frequency within 0.005 % at ff_cold but 0.143 % at ss_hot, over the 0.05 % the
       windows are held to, so that item stays in signoff/pending. From an enable step the swing settles
       within 1 % after 1.84 us (ss_hot) and 1.60 us (ff_cold), the frequency within 1 %
       after 5 ns.
   * - R13
     - The stress record judged junctions (2.80 V drain to body on the pair) and every
       device at the rails, so no circuit could pass a 1.98 V rule.
     - Serious
     - The record now judges the gate oxide (Vgs and Vgd, the varactor's Vgb) of every
       device in the core, tail and buffer at the trimmed codes with vtune at 0.3 V,
       mid-rail and vdd at every corner, and reports amplitude code 7 and the rail-only
       devices apart.
     - ``make stress`` (doc/runs/stress.txt, extracted core): the largest judged oxide voltage
       at the trimmed codes is 1.963 V (ff_cold, a bank pull-down whose gate is at vdd), and
       1.971 V with amplitude code 7; the pair reaches 1.955 V (ss_cold, amplitude code 7,
       band code 0) and the varactor 1.928 V gate to well. Rail-only devices reach 2.010 V
       on the bench's supply bounce and are reported, not judged.
   * - R14
     - The schematics used sky130_fd_pr__res_high_po with w=0.35 while the generator draws
       sky130_fd_pr__res_high_po_0p35, which netgen keeps apart, so LVS could not match.
     - Serious
     - Every 0.35 um resistor is written under the generator's name (the same model).
     - LVS in signoff/core.toml (matched)
   * - R15
     - A capacitance-only extraction cannot see the tank buses' resistance; 0.9 Ohm
       differential would cut the ss_hot start-up swing onto the 0.3 V guard.
     - Serious
     - The buses are 20 um stacks of met4 and met5 stitched by via4, with the bank next to
       the pair. The hand calculation in doc/design_notes.md gives 0.24 Ohm differential at
       ss_hot at band code 0 and 0.19 Ohm at code 15.
     - doc/design_notes.md; ``make loaded-q`` (doc/runs/loaded_q.txt): loaded Q 8.68 at tt
       with band code 8 and 9.13 at the trimmed code 6 in the trim bench, 4.62 (R_p 107 Ohm)
       at ss_hot with band code 15; startup bench at ss_hot, amplitude code 0, band code 15:
       t90 16.6 ns with a final swing of 0.355 V
   * - R16
     - Trimming at mid-rail left under half a band step of reach downwards, since the
       tuning curve is flat below mid-rail.
     - Serious
     - The tester holds vtune at 1.1 V (nittank.trim.TUNE_POINT_V, with its reason); the
       trim bench prints reach_low_mhz and reach_high_mhz. With the varactor of R20 the tune
       point is 0.75 V.
     - trim bench (rows tune_reach_low and tune_reach_high), reach below and above
       2.4 GHz in MHz: tt 61.6 and 90.0, ss_cold 68.5 and 87.5, ss_hot 90.4 and 77.9,
       ff_cold 90.7 and 10.6, ff_hot 101.8 and 44.2, ff_hot_rc_high 89.0 and 76.7. The upper
       end at ff_cold is thin, because Kvco there is about two thirds of tt's
   * - R17
     - The generators' own parasitics use up the wiring budget at band code 0.
     - Minor
     - The varactor's coupling MIMs now have their bottom plates on the gate node, the
       bank keeps its on the switch plates. The first extraction still read 2.50 GHz at
       ss_cold on core_band_top; doc/design_notes.md gives the causes and fixes.
     - core_band_top 2.865 GHz and band_top 2.856 GHz at ss_cold on the extracted core
   * - R18
     - The stability and bias-step benches loaded icas with a hand copy of the tail's
       cascode diode.
     - Minor
     - Both benches instantiate the tail block.
     - stability bench (bias_stability): 62.6 deg at ss_cold, the worst corner
   * - R19
     - The inductor extractor refused a real measurement because its reciprocity check
       spanned points beyond the self-resonance, and warned on a point at 0 Hz.
     - Minor
     - Reciprocity is judged from the first point above 0 Hz up to the self-resonance, and
       never short of the extraction frequency; a 0 Hz point is dropped. The tolerance stays
       1e-3.
     - tests/test_inductor.py with tests/cases/measured_like_spiral.s2p, zero_hz_spiral.s2p
       and swapped_ports.s2p (written by tests/cases/make_spiral_cases.py)
   * - R20
     - The varactor gates sat at 0.8 vdd, which follows the C-V curve's process shift only
       because the corners pair slow process with 1.62 V and fast with 1.98 V. At tt the
       trimmed frequency moved -147 MHz/V of supply at vtune 1.3 V, and at fs, -40 C,
       1.98 V the trimmed die kept 8.5 MHz of reach at vtune 1.5 V.
     - Serious
     - Sources and drains of the varactor moved to vss with the wells on vtune, the gates
       split into two groups of 54 and 18 units a side biased 0.37 V apart, and
       both biases taken from 10 uA of iref into an n+ diffusion string, which does not
       follow vdd. The tester's tune point moved to 0.75 V, the middle of the new curve.
     - ``make trim-supply`` (doc/runs/trim_supply.txt, extracted core, tt, trimmed codes):
       2.5, -0.3 and 6.7 MHz/V at vtune 0.5, 0.9 and 1.3 V. ``make crossings``
       (doc/runs/crossings.txt, all 20 crossings of process, supply and temperature): at least
       32.6 MHz of reach at 0.3 V (ff, 1.62 V, -40 C) and 56.8 MHz at 1.5 V (fs, 1.62 V,
       125 C). Rows tune_reach_high_stretch (2.450 GHz at 1.3 V, ss_hot), fine_tune_reach_low
       and fine_tune_reach_high at every corner
   * - R21
     - The varactor's inversion edge confined the gate bias near the supply, and a staggered
       group with its gate near 0.74 V would invert at vtune 1.5 V.
     - Serious
     - A pfet with source and drain at vss cannot invert while its gate stays above ground.
       The biases sit at 1.01 V and 0.64 V at tt, and the upper one stays under
       vdd - 0.25 V at 1.62 V.
     - ``make varactor-cv`` (doc/runs/varactor_cv.txt, all five corners): the bare 5/0.5 um
       unit rises steadily from 3.6 to 3.8 fF at -1.4 V gate to well to 20.8 to 21.4 fF at
       +1.2 V, with no inversion rise, and the pair falls steadily with vtune (Q at least
       151 over 0.3 to 1.5 V). Row gate_bias_headroom (1.184 V at ss_hot) and the crossings
       record (at most 1.292 V at ff, 1.62 V, 125 C). ``make tune-sweep``
       (doc/runs/tune_sweep.txt): Kvco positive from 0 V to vdd at tt, ss_cold and ff_hot
   * - R22
     - The fine-tune budgets contradicted each other: the reach after the trim needed about
       158 MHz/V of Kvco where the draft allowed 90, and three varactor groups on
       1.1 MOhm each would raise the FM noise by 9.5 dB.
     - Serious
     - Kvco of 140 to 250 MHz/V at every corner and crossing for at least 15 MHz of reach at
       each end, and the lower group's bias resistor twice the upper's (2.2 MOhm against
       1.1 MOhm) for a third of the capacitance. The trim bench measures each group's share of
       Kvco by pushing and pulling its bias, and forms the FM noise in .noise from both
       groups' gates weighted by those shares, with every bias source's noise included.
     - Rows fine_tune_kvco (176 MHz/V at ff_hot to 232 MHz/V at ff_hot_rc_high) and
       varactor_fm_noise (-129.4 dBc/Hz at ff_hot_rc_high, the worst corner). ``make
       crossings``: Kvco 154 MHz/V (fs, 1.98 V, 125 C) to 231 MHz/V (ff, 1.62 V, 125 C), FM noise
       at most -129.1 dBc/Hz (ff, 1.62 V, 125 C)
   * - R23
     - The quadrature stage's rows on the whole circuit would double the CI time.
     - Serious
     - The divider's rows run on two short benches of the divider alone behind the real buffer,
       quadrature (1.7 and 3.2 GHz in one deck, about 8 s a corner) and lo_start; the
       whole-circuit benches run with lo_en high and the function bench prints the LO's ratio
       and phase error. The sweep over every band code, the input sensitivity and the lo_en
       toggles are recorded make targets (``make lo-bands``, ``make lo-sensitivity``,
       ``make lo-toggle``).
     - The CI wall time stated in the README: 983 s on a clean clone at 4d2a80c, against
       1,057 s before the divider
   * - R24
     - The divider has no state to start from in a noiseless transient.
     - Serious
     - The lo_start bench begins with lo_en low and a 1 uA bench current out of lo_ip, which
       holds it 0.82 to 1.16 mV under lo_in through its load while the divider is off (the bench
       prints the figure); nothing else breaks the latches' balance. Every whole-circuit bench
       carries the same current. The divider's clock common mode charges both coupling
       capacitors after lo_en rises, so that branch runs at 100 uA (doc/design_notes.md).
     - Row divider_start: 9.5 to 11.5 ns (ss_hot) against 20 ns
   * - R25
     - The model's trim yield measured the model's own error, up to 0.72 % (about 17 MHz),
       against a mismatch spread far smaller.
     - Minor
     - At each corner the nominal transistor die is trimmed too, and the model's band probes at
       27 C and its curve at the corner are scaled by the ratio of the two frequencies before
       the dies are spread and trimmed. Both counts are printed. Each die is drawn from the
       mismatch samples' own covariance, so the two gate biases move together.
     - ``make trim-yield`` (doc/runs/trim_yield.txt): 100 of 100 dies reach 2.4 GHz inside
       vtune 0.3 to 1.5 V and inside 0.5 to 1.3 V at every corner, raw and re-centred; the
       re-centring ratios run from 0.9939 to 0.9997, and the least re-centred reach is
       42.8 MHz at 0.3 V (ss_cold) and 48.7 MHz at 1.5 V (ff_hot)
   * - R26
     - The trim and model benches failed with ``--schematic``, because they probed the
       varactor gates by the extracted core's net names.
     - Minor
     - The four gate nets carry the same names in both views (xcore.gate_p, xcore.gate_n,
       xcore.gate_low_p, xcore.gate_low_n): they are nets of the core subcircuit in the
       schematic and labelled in the core's top cell in the layout.
     - ``make schematic-views`` (doc/runs/schematic_views.txt): the trim and model benches
       at tt on the schematic core
   * - R27
     - The bank generator gave the multi-finger switches 1.7 times their drawn junction
       areas, so a schematic run read more off capacitance than the layout.
     - Minor
     - scripts/bank_gen.py writes each device's areas and perimeters from its diffusion
       strips as Magic draws them (ad 9.9, as 11.35 um^2 for a 60 um, 12-finger switch half).
     - A comparison of the bank bench on both views at tt, ss_cold and ff_hot, run once
       outside the records: with the extraction's wiring capacitors taken out the schematic
       is within 0.99 % at every code (10.9 % before the fix, at code 0). Against the full
       extraction the schematic reads 0.28 to 0.45 pF less, the wiring on tp, tn and the
       plates that the schematic does not hold, so the bank bench does not agree within 1 %
       between the views as the review asked; that comparison is not a check of the project.
   * - R28
     - The divider's input range stopped at 3.1 GHz while band code 0 reaches 3.112 GHz at
       ff_hot, and the oscillator's 10.0 mA budget plus the divider's 2.5 mA exceeded 12 mA.
     - Minor
     - Input range 1.7 to 3.2 GHz, and supply_current judged with the divider enabled.
     - The quadrature bench at 1.7 and 3.2 GHz at every corner; supply_current 8.81 mA at tt
       with the divider enabled, of which the divider draws 1.56 mA (divider_current);
       ``make lo-bands`` divides at every band code and corner
   * - R29
     - Phase noise was judged at vtune = vdd/2, while the trimmed die runs where it makes
       2.4 GHz and the tuning curve is a hump. At ff_hot the lock point was 0.63 V with a
       local Kvco of 253 MHz/V and the gates' FM term -127.45 dBc/Hz, over its budget.
     - Serious
     - The trim bench finds the lock point from its tune points (a monotone cubic), confirms
       it by a run within 2 MHz and takes the local Kvco from runs 50 mV either side; every
       noise figure, the swing and the supply current are read there. New row
       fine_tune_kvco_lock, at most 250 MHz/V. The lower gate bias tap moved to 25 of 44
       diffusion segments, which separates the two groups' steps.
     - Rows fine_tune_kvco_lock (239.9 MHz/V at ff_cold) and varactor_fm_noise (-130.7 dBc/Hz
       at ff_cold), ``make test`` at 46ec67a. ``make crossings``: at all 20 crossings the local Kvco at the lock point is at
       most 247.6 MHz/V and the FM term at most -129.2 dBc/Hz. ``make
       tune-sweep``: the local Kvco over 0.5 to 1.3 V at every corner
   * - R30
     - The tail current's noise moves the frequency through the swing and the AC-coupled
       gates, a path no .noise run at the balanced point sees: -115.3 dBc/Hz at tt, 15 dB over
       everything else in the FM budget, from 0.69 nA per root hertz of tail current at 1 MHz.
     - Serious
     - The trim bench measures the sensitivity by two runs that differ only in a bench current
       of 1.5 % of the tail current in both signs at the tail port, takes the tail current's
       noise from .noise and forms the FM term from the gates and the tail in one .noise
       output. The tail's gate filter moved to about 13.6 kHz (400 kOhm into about 31 pF), with
       a switch that bypasses it for a few microseconds after tail_en rises, its mirror to
       L = 2 um and its cascode diode's reservoir to 27 pF; the varactor's gate feeds were
       doubled to 2.53 and 4.78 MOhm a side.
     - Trim bench figures pn_swing_fm_dbc (-133.5 dBc/Hz at ff_cold, the worst corner) and
       tail_noise_na_rthz (0.074 to 0.088 nA), row varactor_fm_noise, ``make
       noise-contributors`` (doc/runs/noise_contributors.txt). That record also gives the
       tail's noise near 2 f0, which the switching pair turns into phase noise: by Rael and
       Abidi's relation it would add 8.3 to the noise factor of 6.8 at tt, far more than the
       review's hand figure of about 1. It is not in the estimate; the datasheet names it
   * - R31
     - A DAC step reaches the tail through its gate filter too slowly to measure in a short
       window, and a settled lead-in would cost about 25 minutes a corner.
     - Serious
     - The paired runs of R30 from one operating point, which share the gate charge and the
       drift.
     - The trim bench's time at tt in single ``signoff sim`` runs: 108 s before the lock point
       (153d0a1) and 121 s after (6e61788), and the CI wall time in the README
   * - R32
     - The model-moving fault (DAC bit 2 as two units) patches only blocks/dac.spice and goes
       dark once the DAC is drawn.
     - Serious
     - The patch will edit layout/dac.tcl as well when the DAC is drawn.
     - open: the DAC is not drawn yet (signoff/pending, drawn-dac); the fault still reaches
       the simulated netlist through the schematic
   * - R33
     - The tail strap would be sized under the tail's largest current, near 10.5 mA.
     - Serious
     - Size the tail cell's strap and check the core's for 11 mA.
     - open: the tail is not drawn yet (signoff/pending, drawn-tail)
   * - R34
     - Size comments carried a sheet figure 9 % low.
     - Minor
     - The comments give signoff's simulated values: varactor feeds 2.53 and 4.78 MOhm a side
       (after R30's change), bank hold legs about 200 kOhm, the tail filter's corner near
       13.6 kHz.
     - The comments in blocks/varactor.spice, scripts/bank_gen.py (blocks/bank.spice) and
       blocks/tail.spice
   * - R35
     - Merged fingers share one mismatch draw.
     - Minor
     - The design notes state the core's case, which overstates each merged device's spread;
       the DAC will keep one device per unit when drawn.
     - doc/design_notes.md, "Merged fingers and mismatch in the core"; the drawn DAC's row
       is open (drawn-dac)
   * - R36
     - Each drawn cell's bench needs its neighbours' real loads.
     - Minor
     - The benches of the drawn cells will carry them.
     - open: the bias, DAC and tail are not drawn yet (drawn-bias, drawn-dac, drawn-tail)
   * - R37
     - Magic's extraction puts about 2 pF of invented junction from vss to vtune.
     - Minor
     - The pending row's reason starts with 'tool:', and the vtune-load record stands in.
     - ``make vtune-load`` and ``make vtune-load-schematic``: 3.00 pF against 1.61 pF on the
       fine-tune pin at tt; signoff/pending, extraction-vtune-junction
   * - R38
     - The stress record took gate to well as a varactor's oxide voltage in depletion.
     - Minor
     - The record reads a varactor's oxide from its gate charge over its oxide capacitance.
     - ``make stress`` (doc/runs/stress.txt, at 1ea0687): at ff_cold with the trimmed codes and
       vtune = vdd the lower group reads 2.047 V from gate to well but 0.487 V across its oxide
       by charge; the largest judged oxide is 1.965 V (a bank switch, gate to drain) at the
       trimmed codes and 1.966 V with amplitude code 7, so the item left signoff/pending
   * - R39
     - The band trim probed at amplitude code 4, so a die that trims to a low amplitude code
       could land about 20 MHz beyond half a band step.
     - Minor
     - trim.trim_codes probes the band again at the die's own amplitude code when it differs
       from the first probes', and the trim bench uses it.
     - tests/test_trim.py: a die whose frequency moves 1.2 % with the amplitude code trims to
       the band nearest 2.4 GHz at its held codes, in both cases of the amplitude code
   * - R40
     - After a power-down of a few microseconds the boost's node has not recovered from its
       clamp, so the tail current starts high.
     - Minor
     - The documents limit the 1 % figure to a long power-down.
     - none: no bench runs a short power-down
