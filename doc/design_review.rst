Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and reported the faults they could show. The plan was fixed before design started, and no requirement was eased. A second round of cases, also found by reading the plan and the requirements without simulation, came in after the first cut of the circuits had started (S1 to S4).

Each row names the failing case, how bad it was, what we changed, and the row or bench that covers it. Where that bench is not built yet, the row says so, and the item stands in ``signoff/pending``. The first closed loop was reviewed in turn (L1 to L10), and so was the plan for the remaining work (M1 to M4), the built specification (P1 to P5) and the repaired one (Q1 to Q6).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pump offsets. With one bias input, 15 mV on each of four mirror devices moves the currents by about 18 % at any bias that fits under 0.665 V, against the specification's 10 %.
     - blocks the design
     - A servo amplifier sets the up sources' gate so that the up and down currents are matched through the same two sources. Offsets then act only on the servo, the switches and the dummies.
     - Pump bench rows ``pump_mismatch``, ``pump_mismatch_offsets``, ``pump_mismatch_seeded``, read with the servo settled. All three are met at every corner and at the four crossings, the offsets row at 5.83 % at worst of the corners (tt, CI of 719bc6c) and 8.43 % of the crossings (ss with passives at 0.8, ``make crossings`` at 61ea1dd).
   * - R2
     - Restoring stages. At vctrl = 0.25 V the ring swings only to about 0.31 V (0.354 V at ff, 0.735 V), below the threshold of an inverter on vdd, so clk_div stops and the gain count reads near zero.
     - blocks the design
     - The restoring inverters are AC-coupled and biased at their own threshold by a feedback resistor, so they switch at the middle of the ring's swing.
     - The vco bench reads every band at 0.25 to 0.45 V at clk_div at both temperature ends; rows ``range_low``, ``range_high``, ``band_overlap``.
   * - R3
     - Trim resolution. A 5-bit trim of 2.5 uA steps truncates to 15 % errors, and a result of 33 wraps to 1.
     - misses ``bandwidth_low``
     - Seven bits of 0.7 uA (up to 89 uA), rounded and saturated, centred on 16 MHz.
     - Logic bench case ``trim_rounding`` (codes that round to 0, to 127 and half up), the model bench's rows ``bandwidth_low`` and ``bandwidth_high`` at every N and corner.
   * - R4
     - Preset settling. A 5.5 kOhm divider charges C1 through R with 65 to 93 ns time constants, so the gain reads 73 % of its value after 16-cycle waits.
     - misses ``bandwidth_high`` and ``phase_margin``
     - Switches tie both vctrl and the C1 node to vpre from a source of 700 Ohm or less, and each preset change waits 32 cycles.
     - Built in ``gyrel_lf`` and ``gyrel_bias``. The model bench measures the preset path at each corner (8.4 ns at tt), and ``cold_start`` covers the waits.
   * - R5
     - The pump fights the preset. With one enable, the PFD and pump run during hold and move vctrl by about 11 mV each way, so the gain reads 14 % low.
     - degrades the bandwidth margin
     - A separate cp_en holds the PFD in reset and turns the pump off.
     - Built in ``gyrel_core`` (cp_en holds the PFD in reset). The logic bench checks every cycle that cp_en is low while hold is asserted.
   * - R6
     - Change of divide ratio. After a write of N = 10 while locked at N = 8, the pump pins the ring at the band's top, windows count 31.2 and lock is declared 2.5 % off frequency, or never comes and nothing restarts the search.
     - blocks the design
     - Any write to the divide ratio restarts the search and trim. Lock needs four windows each within one count of 32 and together within one of 128. An acquisition without lock in 32 windows is a loss.
     - Logic bench cases ``ratio_change``, ``pinned_low`` and ``acquisition_timeout``.
   * - R7
     - Regulator bandwidth in the low bands. The pass device's gm follows the ring's current, so the regulator falls to about 83 MHz at 3.2 GHz and the margin to 53.4 deg.
     - misses ``phase_margin``
     - A band-switched bleed keeps the pass current the same in every band.
     - Built in ``gyrel_reg``. The model bench measures the regulator in every band the search can pick, and ``phase_margin`` holds N = 8 in the lowest band.
   * - R8
     - Binary band legs. Off legs still load the ring, so the steps shrink from 9/8 to 15/14 and cover only 2.44:1.
     - degrades the range margin
     - The band code is decoded to seven thermometer legs of growing width, about 13 % a step.
     - Built in ``gyrel_ring``. The vco bench prints each band at both temperature ends; rows ``range_low``, ``range_high``, ``band_overlap``.
   * - R9
     - Supply-jitter budget. At 3.2 GHz the ring's sensitivity reaches 5 /V, not 3 /V, so -30 dB of rejection gives 5 ps before the vdd-side share, and -30 dB was tied to no corner.
     - degrades the ``supply_jitter`` margin
     - Budgeted at 5 /V, with -30 dB at 100 MHz held at every corner and both temperatures. The row is read at clk_buf and the datasheet adds clkout.
     - vco bench's supply-jitter runs at its own 3.2 and 6.4 GHz lock points at both temperature ends, row ``supply_jitter``, and the vco bench's rejection at 100 MHz (row ``reg_rejection``). ``make rejection`` sweeps 1 MHz to 1 GHz at every corner and both temperature ends (``doc/rejection.csv``), and every lock point holds -35.0 dB or better at 100 MHz.
   * - R10
     - The fdiv domain is untimed. During the gain measurement at N = 8 the Gray counter runs at up to 1.17 GHz while the flow times only 400 MHz.
     - degrades the logic's margin
     - fdiv is a second clock of 1.25 GHz in the flow's constraints, asynchronous to the reference.
     - Flow bench rows ``flow_setup`` and ``flow_hold``, met with 80.7 ps of setup slack at the slow corner and 17.9 ps of hold slack at the fast one (flow bench, ``signoff sim``).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An always-on servo loses the off branch whenever only UP or only DN is on. With UP held, the off branch receives only Idn and falls to ground, the servo drives the up gate to its limit, and pump gain depends on phase error (Iup balances at Idn/2 with DN on half the time).
     - blocks the design
     - The servo updates the up gate only while UP and DN are both idle and holds it on a capacitor otherwise, and a unity-gain amplifier drives the off branch at vctrl during pulses.
     - Built in ``gyrel_cp``. The pump bench's pulsed check reads the currents after eight lock-like periods.
   * - S2
     - Loss of lock is missed for frequency errors under 1/32. A loop pinned 2.5 % slow counts 31 or 32 in every 32-cycle window and slips a cycle every 40 reference cycles while locked stays high.
     - blocks the design
     - The lock detector keeps a running difference of fdiv and reference edges from the start of the lock test, and drops locked and declares a loss when it reaches two either way.
     - Logic bench cases ``pinned_low`` and ``slip_after_lock``.
   * - S3
     - The band search can fail at frequencies the ring reaches. Eight bands 13 % apart span 2.35:1 at one control voltage, so slow and cold the best count at the middle preset is 28 and the search asserts cal_fail.
     - blocks the design
     - The search keeps the closest band whatever its count, end bands included, and cal_fail is asserted only when acquisition in that band then fails.
     - Logic bench cases ``band_gap``, ``dead_ring`` and ``search_table``, and ``cold_start`` at every corner.
   * - S4
     - A band chosen at one end of the temperature range has no budget for drift to the other. The search can land half a step plus one count off centre, which leaves about 4 % for drift within the 0.25 to 0.45 V range.
     - may lose lock in the field
     - The band's coverage must include the ring's full temperature shift. The vco bench must show that a band chosen at either temperature extreme holds its frequency at the other within 0.25 to 0.45 V. The ring at ff runs 1.21 to 1.30 times as fast cold as hot above the middle preset, far more than the plan's 15 %, and the band picked cold for 6.4 GHz at ff needed 0.463 V hot. Of the mechanisms worked out from the tuning curves (design failure notes, Ring, "Band drift: what each mechanism would need"), the search now counts at a lower middle preset, 0.3175 V at 0.7 V (45.36 % of vdd), since picked cold a lock moves up by up to 90 mV and picked hot down by at most 30 mV. The bias cell's legs and switches were resized for it (design failure notes, Ring, "Band search from a lower middle preset").
     - vco bench, row ``band_drift`` of the project's own, at every corner in CI (48.6, 49.1 and 66.8 mV at tt, ss and ff, ``signoff sim`` at ddf0dbd and 2ef1e6d, transistors) and at the four crossings of ``make crossings`` (49.3 to 95.5 mV, the vco bench at ddf0dbd with the crossings' settings). The logic bench's ``temperature_drift`` cases calibrate at ff at one end and drift to the other over 4000 reference cycles with ``locked`` high throughout (band 5, vctrl 0.327 to 0.354 V). The cost is jitter: ``supply_jitter_stretch`` misses at ss, 125 C (4.62 ps against 4, the binding 8 ps met), because the 3.2 GHz pick there moves from band 2 to band 3.

First closed loop and the remaining work
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The settling run started at the solved lock vctrl with the servo from an operating point, so it showed a 100 ps phase step and none of the acquisition.
     - weakens the lock rows
     - The loop bench chooses the band and pump code by the logic's rules from counts, holds the loop at the middle preset with the servo settled there, then releases hold and asserts cp_en on a reference edge at the reference's own phase. At ss the acquisition's tail, with the time constant of the filter's zero, did not end within the 250 ns run, so C1 went from 15.7 to 9.4 pF, which puts the zero at about fc/3.6 instead of the plan's fc/6 (design failure notes, Loop bench).
     - Loop bench, rows ``lock_typical`` and ``lock_corners``, and the lock plot. ``signoff sim`` with C1 = 9.4 pF: 3.57 ps at tt (settled in 106 ns), 5.63 ps at ss (136 ns) and 1.83 ps at ff.
   * - L2
     - The servo moved the up gate by about 1 mV/ns and was frozen through every hold, because the pump's en was cp_en.
     - may miss ``cold_start`` and the pump rows
     - The pump's currents and servo run on en, and cp_en only holds the PFD in reset. The servo's tail, loads and hold capacitor were resized and damped, so it settles in 54 ns at tt.
     - Pump bench, row ``pump_servo_settle`` of the project's own (80 ns).
   * - L3
     - Lock was held only at N = 16.
     - leaves half the range unproven
     - The loop bench runs N = 8 from the preset beside N = 16 as a second ngspice process.
     - Loop bench, row ``lock_ratio_8`` of the project's own.
   * - L4
     - fdiv led the reference by 3.6 ps at tt and 4.7 ps at ss.
     - erodes the lock margin
     - The PFD's own offset is 0.1 to 0.6 ps (block run), so most of the error was the pump's. The faster servo, settled at its pulsed balance, gave 0.53 ps at tt and N = 16 in one acquisition from the preset. With the present cells fdiv leads by 3.55 ps at tt and 4.77 ps at ss (N = 16). The cause is the pump switches' on-times: for pulses of equal width at vdd/2 the up switch conducts longer than the down switch, because the PFD's 40 ps pulses have 16 to 21 ps edges and the two switches turn on near opposite rails. Three changes to the PFD's output stages brought the offset to within 1 ps or past zero, but each pushed the pump's pulsed mismatch at ss over its 2 % limit, so none was kept (design failure notes, PFD).
     - Loop bench, ``static_phase_error`` (stretch, missed at ss), and the pump bench's ``lock_offset_ps``. With the pump's off switches behind their gate resistors the stretch row reads 2.81, 5.16 and 1.28 ps at tt, ss and ff (CI of 719bc6c). With doubled wire loads the static error at ss grows to 8.98 ps and the lock error to 7.57 ps, which keeps 40 % of the lock row's margin (``doc/margins.csv``, 61ea1dd).
   * - L5
     - Regulator loop margin 41 deg at ff, -40 C, top of band 7 out of regulation at ss, 125 C.
     - degrades supply rejection and the loop's margin
     - Gate network 5 kOhm and 0.4 pF, and a 32-fin slvt mirror, which also removes the mirror's systematic offset.
     - vco bench, rows ``reg_phase_margin`` and ``reg_error`` of the project's own. ``reg_error`` now reads vreg after the regulator has settled at the ends of each picked band's lock span at both temperature ends, with the running ring as the load, and prints the overshoot after a step beside it. It read 5.74 to 6.53 mV during the step response before. Settled and with the lower middle preset it reads 2.52, 2.24 and 1.85 mV at tt, ss and ff, and 2.04 to 4.32 mV at the four crossings, with an overshoot of 0.9 to 4.5 mV (vco bench, ``signoff sim`` at 18458b4, transistors). With the old preset the span at ff reached 0.45 V, where the settled error read 3.79 mV.
   * - L6
     - Pump mismatch with worst-direction offsets of 15 to 24 % after lock-like pulses, and no operating point at ff, code 43.
     - misses ``pump_mismatch_offsets``
     - Most of the first figure came from the bench's own uic start. The pump bench now starts every case from its settled operating point. The sinks' headroom at 0.25 V and code 43 then set the figure, and the off-branch buffer's lvt input pair brought it under the limit (design failure notes, Charge pump).
     - Pump bench, ``pump_mismatch_offsets``: 5.83, 5.25 and 4.27 % at tt, ss and ff (CI of 719bc6c), with the held current read after its ringing (design failure notes, Charge pump).
   * - L7
     - S read 6.3 /V at the bottom of band 0.
     - may miss ``supply_jitter`` at 3.2 GHz
     - The supply-jitter runs sit at the 3.2 GHz operating point of the band the search picks, where S was 4.95 /V at tt, -40 C when a psj bench of its own ran them. The vco bench now runs them at the lock points that its own band reads found.
     - vco bench, ``supply_jitter``.
   * - L8
     - The README named folders that did not exist, and one script was to hold five benches.
     - style
     - One script a bench under ``benches/`` on the shared module ``benches/bench.py``.
     - Reading.
   * - L9
     - The leaf schematics had no wires. Every terminal carried a net label, so a cell's topology could not be read from the drawing.
     - style, and blocks review of the cells
     - gyrel_cp, gyrel_reg, gyrel_bias, gyrel_lf, gyrel_buf and gyrel_ring are drawn with wires in signal-flow order, with labels on supplies, bias lines and decoders only and one label on each named internal net. gyrel_pfd, gyrel_div2 and gyrel_divn are drawn the same way. The PFD keeps labels on its reset lines at the flop gates and on the reset gate's inputs, and the dividers keep labels on clk at each clocked gate, on the feedback gate's literals and on the decoder's outputs. For these three the netlist that xschem writes equals the one from the landed drawing line for line, unsorted (68, 17 and 116 devices).
     - For each cell the netlist that xschem writes was compared, sorted, with the one from the landed drawing, and they are the same device by device (186, 50, 71, 14, 11 and 232 devices). Each drawing's commit message records its comparison.
   * - L10
     - The locked loop under supply ripple carried five times the regulator's ripple on vctrl.
     - the differentiator is at its limit
     - The path was split block by block: the pump's off branch (its up and down currents differ at 100 MHz and the error is shared into vctrl at every pulse) and the bias cell's reference, which follows vdd. With the present cells the locked loop carries 0.137 mV at 100 MHz on vctrl at tt and reads 4.00 ps at clk_buf at tt, 5.59 ps at ss and 4.41 ps at ff (loop bench, ``signoff sim`` at 6293f40). 0.05 pF on vref cut the reference's share at 100 MHz 8.5 times, but moved those figures by at most 0.33 ps, because on the same deck with 0.05 pF the pump alone gives 0.055 mV on vctrl, the regulator 0.043 mV and the bias cell 0.008 mV. Combined with the servo's mend it stopped the pump bench at ff, so it was taken out again (design failure notes, Bias cell). Neither path is cut.
     - Loop bench, row ``loop_ripple`` of the project's own (8 ps), read on the N = 16 acquisition after its lock window (P3 below).
   * - M1
     - A lock run, a separate phase step and a full characterisation would have cost about 72 CPU-minutes a corner.
     - misses CI's aim
     - The acquisition from the preset is the step compared with the model, and the loop bench measures only what the logic's rules need, on the model bench's short oscillator deck.
     - The README's CPU table.
   * - M2
     - The servo was frozen through every hold, and the cold start released hold at the last gain preset.
     - blocks L2 and weakens L1
     - The servo runs on en, and the sequencer returns to the middle preset for 32 cycles before release.
     - Pump bench settling row, logic bench sequence, loop bench from the preset.
   * - M3
     - The wire-load work contradicted itself.
     - blocks the third piece of work as written
     - The redraw lands first with unchanged netlists, then mends follow one cell at a time.
     - The six analog cells were redrawn and landed before any mend. ``make margins`` then ran every transistor bench at both wire scales (``doc/margins.csv``, from the run at 34e0520). With doubled loads every binding row kept at least a fifth of its margin except the vco bench's divider checks, which read the dividers' delay crossing a clock period as a slip, and a patch run too short to judge the dividers. Both were bench faults, mended in the bench (design failure notes, Dividers and vco bench), so no cell needed a mend. The pump and loop benches ran again at 61ea1dd, after the pump's off switches got their gate resistors, and with doubled loads ``pump_mismatch`` then misses at ff (2.008 %, ``signoff/pending``, wire-pump-ff).
   * - M4
     - The regulator's response with a resistor for the ring would misstate the load by about three times.
     - corrupts the model and the load-step jitter
     - The model bench replaces the ring by its measured incremental conductance (2.7 to 3.5 times I/vreg) and capacitance, and checks the fit against a step with the ring running.
     - Model bench, ``regulator*_fit_error_pct`` and ``regulator_step_error_pct``.

Built specification
-------------------

The whole specification as built was reviewed in turn (P1 to P5). The sweep against ripple frequency and the phase pushing of P3 and P4 belong to the work on supply paths that follows, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The same benches took 238 CPU-minutes on another machine of this workplace, against 166 and 193 on ours, so CI would not end within 120 minutes on 2 cores of that kind.
     - blocks every landing on a small machine
     - The psj bench takes 100 steps a cycle with crossings from a cubic through four samples. At 50 steps clk_buf's TIE at tt, 3.2 GHz, -40 C read 0.145 ps over the 200-step run, and at 100 steps every TIE at tt agrees within 0.009 ps at clk_buf and 0.041 ps at clkout (design failure notes, psj bench). The loop bench's separate ripple run is gone (P3). The vco and psj benches size their step from corrected estimates of each run's fastest point. Each acquisition is as long as the model's worst-phase settle at its corner, stretched by 25 % and followed by 24 cycles, at most 230 ns. The logic's flow pads its cells and reuses global routing's pin access (design failure notes, CI cost).
     - README's CPU and budget tables. The clean-clone run of a38928b took 167.7 CPU-minutes and 27:22 on 8 cores, so neither the budget of 130 nor the 25 minutes is met (``signoff/pending``, ci-cpu). The six acquisitions take 61 of it and the faults' reruns 24, and meeting the budget needs a change of the benches' plan.
   * - P2
     - At ff, N = 8 the locked loop alternated between two states, -44.1 dBc at 200 MHz on clkout, which the reference spur's row at 400 MHz cannot see.
     - a spur the rows cannot see
     - The cause is the simulation, not the circuit. At 6.25 ps (50 steps of a 3.2 GHz cycle) a 28 to 34 ps lock pulse got five to seven time points, and their placement on the pulse took turns from cycle to cycle. Holding the servo's switches open, an ideal off-branch buffer and an ideal copy of vctrl at the buffer's input left the cycle in place. The N = 8 acquisition now runs at 5 ps, where the same ff deck reads -102.4 dBc (design failure notes, Loop bench).
     - Loop bench, rows ``half_ref_spur`` and ``half_ref_spur_n8`` of the project's own (-60 dBc): -105.6 and -113.1 dBc at tt, -82.0 and -97.0 dBc at ss, -93.2 and -82.7 dBc at ff (CI of 719bc6c).
   * - P3
     - The loop's ripple run read the tail of its own start, and no run looks at ripple near the reference's harmonics.
     - a misread row, and an unmeasured path at the differentiator
     - The N = 16 acquisition goes on after its lock window with the tone on vdd, and the TIE is read after a 10 ns settle over three ripple periods, with the tone's own decaying step fitted out (``settling.tie_without_step``, with a pytest case of a tone plus a decaying step). At ss the reading is 4.625 ps after 10 ns and 4.603 ps after 110 ns on the same deck. The sweep against ripple frequency is not built yet. It belongs to the work on supply paths.
     - Loop bench, row ``loop_ripple``: 3.73, 4.49 and 2.48 ps at tt, ss and ff (CI of 719bc6c), against 3.93, 5.60 and 4.70 ps read on the old run. The sweep: not built.
   * - P4
     - Phase pushing is missing from the model, and the load-step figures hold a share of unknown size.
     - the model misses a path
     - Not started. It belongs to the work on supply paths, with the sweep of P3.
     - not built
   * - P5
     - At ss the last 20 cycles still move, so the static error that the stretch row reads is not the settled one.
     - misreads a figure
     - The loop bench prints the last window's drift and the static error from a fit of the last 24 cycles with a final value, an exponential and an alternating term, which the stretch row ``static_phase_error`` reads. The lock rows keep reading the last 20 cycles. At ss, N = 16 the fit reads 6.82 ps against a mean of 3.71 ps, so the stretch row is further from its 3 ps there than it looked (design failure notes, Loop bench).
     - Loop bench, stretch row ``static_phase_error``: 2.81, 5.16 and 1.28 ps at tt, ss and ff (CI of 719bc6c), with the drift printed as ``lock_drift_ps_per_cycle``.

Repaired specification
----------------------

The specification as repaired was reviewed in turn (Q1 to Q6), with CI run on two cores of another machine. Q1, Q2 and Q4 are repaired below, Q2's design part by the acquisition from the predicted lock point with the loop at the crossings. Q3 stays open after three device delays, Q5's hot run from a cold calibration locks but is not yet judged by the bench, and Q6 belongs to the modes beyond the specification, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - CI on a clean clone confined to two cores of another machine took 2:02:14 and 226 CPU-minutes, past the 120 minutes at which CI is stopped. The benches also sized their pool of runs from the machine's core count, so a run confined to two cores started eight at a time.
     - blocks every landing on a 2-core machine
     - The pool of ngspice runs is sized from the affinity mask. Each fault's row comes from a short bench: ``pump`` keeps the no-offset rows and the servo (49 CPU-s at tt against 146 for the whole pump bench before), ``pump_offsets`` takes the worst-direction offsets and the seeds, and ``loop_gain`` measures the bandwidth and phase margin on the loop bench's own characterisation (about 120 CPU-s a corner against the model bench's 186 to 253). The vco bench runs the supply-jitter runs at the lock points that its own band reads found, so the psj bench's search and level runs are gone (771 to 799 CPU-s at tt for both ends, against 961 for the old vco and psj benches on the same day). The pump fault still fails ``pump_mismatch`` at ss (7.80 %), and the filter fault fails ``phase_margin`` on ``loop_gain`` (30.7 deg at tt, 24.6 deg at ff), both on patched copies run by hand.
     - README's cost table. The clean-clone CI of c3634c0 under ``taskset -c 0,1`` took 1:36:16 and 183.0 CPU-minutes, over the 75 minutes, so the budget stays in ``signoff/pending`` (ci-cpu), and every fault still fails its row there.
   * - Q2
     - At ss the 230 ns ceiling cut every acquisition before the model's worst-phase settle, and there the bench skipped its own settle and drift checks. At ff with passives at 1.2 the loop does not lock within 230 ns.
     - lock not shown at a crossing, lock rows read an unsettled tail at ss
     - Bench part: no ceiling. Each acquisition is as long as the model's worst-phase settle at its own corner, band and code, stretched by 25 % and followed by 24 cycles, and a band more than 10 % off its target gets at least 230 ns. The settle and drift checks apply at every length. At ss the acquisitions now run 295 and 270 ns after release. At ss the lock rows and the fitted static error from the start phase that power-up leaves and from the model's worst phase agree within 0.15 ps, except the lock error at N = 8 (5.18 against 3.91 ps), where the worst phase's last 20 cycles still lie on the rising tail (design failure notes, Loop bench). Design part: the logic predicts from the two gain counts at N = 8 the control voltage where fdiv would count 20 N and holds vctrl at the nearest code of a 64-step ladder from 34 to 68 % of vdd in the bias cell (port ``pre[5:0]``, saturated at the ladder's ends, readable in the status registers), and the loop is released from there. From the predicted code the release lies -1.8 to +2.8 % off the target at every corner in the model, where the middle preset left up to -17.4 %. After release a follower of vctrl drives the off preset switches' far side. An acquisition whose last 24 cycles still drift at the rule's length is run again one tail longer, at most twice (design failure notes, Acquisition preset and Loop bench).
     - Loop bench at every corner, clean-clone CI of 8f3d1df, from the predicted preset: lock errors 2.13, 5.14 and 2.62 ps at N = 16 and 1.07, 0.88 and 4.42 ps at N = 8 at tt, ss and ff, each run checked for settle and drift, the tt run at N = 16 kept at 290 ns after one longer run (from the middle preset, CI of c3634c0: 2.81, 5.29 and 1.32 ps and 1.76, 5.18 and 4.38 ps). The model's table of worst settles from both presets (``make settle-table``, model). The loop bench at the four crossings from the predicted preset (``make crossings`` at 2917f4e, transistors): every binding row met, lock errors 1.40 to 4.93 ps at N = 16 and 0.20 to 5.35 ps at N = 8, two acquisitions run again one tail longer (290 and 325 ns).
   * - Q3
     - The off switches' make-before-break delay comes from ideal resistors, so it spreads with the passives and the wire, and ``pump_mismatch`` reads 2.008 % at ff with doubled wire loads.
     - misses a row at doubled wire loads
     - Not mended. Three device delays were tried in the pump bench's pulsed decks in place of R12 and R13: an always-on transmission gate, a minimum inverter, and inverters sized for the two ends. The third met ``pump_mismatch`` at every corner and crossing and at ff with doubled wire loads (1.25 %), but at wire_scale 1 left 0.05 % at ss, and in the loop it moved the static phase error by about +5 ps, to 7.29 and 6.71 ps at tt and ff, where the stretch row had been met (``signoff sim`` at 09978c2, schematic). The resistors are back (design failure notes, Charge pump, Pulsed mismatch at ff with doubled wire loads).
     - ``signoff/pending``, wire-pump-ff.
   * - Q4
     - The model bench's band runs and the loop bench's characterisation read every band at 3.125 ps, so bands 3 to 7 got 48 down to 29 steps a cycle at their top.
     - misreads a figure
     - Each oscillator run takes 50 steps of its own fastest point's estimate (one estimate for the vco, model and loop benches), and a read under 45 steps a cycle fails. The band reads moved by at most 0.11 % at tt, and the model bench went from 186 to 233 CPU-s there (design failure notes, Model bench).
     - ``steps_per_cycle_min`` of the model, loop_gain and loop benches, at least 51.0 at every corner in the clean-clone CI of c3634c0.
   * - Q5
     - A tile calibrated cold and run hot sits 69 to 95 mV of vctrl away from the preset it was released from, across the off preset switches at their leakiest.
     - costs static error and spur at 125 C, unseen by CI
     - After release a five-transistor follower of vctrl drives the off preset switches' far side (vpre), so that the preset cannot leak into the filter however far vctrl drifts. Its offset reads +9.4 to -4.3 mV from 0.25 to 0.45 V at ss, 125 C, over its own 5 mV goal, and within 4.5 mV at every other corner and end (design failure notes, Bias cell, Follower offset at 125 C). ``make hot-from-cold`` runs the loop bench at ff, 125 C from the band, pump code and preset that the logic picks from the ring at -40 C.
     - ``make hot-from-cold`` (started at bfabc98, transistors): the release lies 8.9 % under 6.4 GHz at N = 16. Read by hand from the kept deck, the error settles within 10 ps 170 ns after release and lies at 0.27 to 0.30 ps at the end, and N = 8 ends on 0.94 ps, but the bench's tail check stopped N = 16 after both longer runs, so the bench read neither the static error nor the spur (``signoff/pending``, hot-from-cold; design failure notes, Loop bench).
   * - Q6
     - A ratio change while locked restarts the search, whose first probe runs clkout up to 71 % above the new target.
     - blocks the planned mode
     - Belongs to the modes beyond the specification, after the work on supply paths.
     - not built

Later findings
--------------

Two faults were found in the built design after the review of the repaired specification (T1, T2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Trim held while locked: calibrated at -40 C and run at 125 C, the loop crossed at 8.9 MHz, the other way 33.1 MHz.
     - misses 12 to 20 MHz
     - PTAT pump reference and trim span (gyrel_ptat).
     - loop_gain_ends: 13.1 to 18.4 MHz.
   * - T2
     - The bandwidth rows did not say which bandwidth they give. The closed loop's -3 dB point lies 1.45 times above the crossover (tt, model).
     - misread figure
     - The datasheet and README name the open-loop crossover.
     - Datasheet, Corners.
