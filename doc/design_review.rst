Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete failing cases through it. The plan carries the fixes. This table keeps
each finding, its severity, the fix and the test or run that covers it. Cases R10 and
R11 came from a second reading of the plan and the specification after the first
circuit existed.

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
       curve moves with corner and at 1.1 V Kvco reached zero at vtune 1.5 V.
     - ``make varactor-cv`` (doc/runs/varactor_cv.txt), ``make tune-sweep``
       (doc/runs/tune_sweep.txt: Kvco over 0.3 to 1.5 V is at least 32.6, 31.2 and
       37.4 MHz/V at tt, ss_cold and ff_hot; at ff_hot it turns negative above 1.8 V),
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
       (doc/runs/startup_pair.txt: at tt t90 is 11.72 ns at 1 mV and 14.29 ns at
       0.1 mV, 2.57 ns apart against 2.70 ns for the 1.17 ns growth time constant
       times ln 10)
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
     - not built yet (signoff/pending, extracted-core)
