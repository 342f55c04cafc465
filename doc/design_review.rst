Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and reported the faults they could show. The plan was fixed before design started, and no requirement was eased. A second round of cases, also found by reading the plan and the requirements without simulation, came in after the first cut of the circuits had started (S1 to S4).

Each row names the failing case, how bad it was, what we changed, and the row or bench that covers it. Where that bench is not built yet, the row says so, and the item stands in ``signoff/pending``.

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
     - Pump bench rows ``pump_mismatch``, ``pump_mismatch_offsets``, ``pump_mismatch_seeded``. The pump bench is not built yet.
   * - R2
     - Restoring stages. At vctrl = 0.25 V the ring swings only to about 0.31 V (0.354 V at ff, 0.735 V), below the threshold of an inverter on vdd, so clk_div stops and the gain count reads near zero.
     - blocks the design
     - The restoring inverters are AC-coupled and biased at their own threshold by a feedback resistor, so they switch at the middle of the ring's swing.
     - The loop bench reads the ring at clk_div at every point of its search. The vco bench and the range rows are not built yet.
   * - R3
     - Trim resolution. A 5-bit trim of 2.5 uA steps truncates to 15 % errors, and a result of 33 wraps to 1.
     - misses ``bandwidth_low``
     - Seven bits of 0.7 uA (up to 89 uA), rounded and saturated, centred on 16 MHz.
     - The loop bench rounds and saturates its pump code. The logic bench and the model's bandwidth rows are not built yet.
   * - R4
     - Preset settling. A 5.5 kOhm divider charges C1 through R with 65 to 93 ns time constants, so the gain reads 73 % of its value after 16-cycle waits.
     - misses ``bandwidth_high`` and ``phase_margin``
     - Switches tie both vctrl and the C1 node to vpre from a source of 700 Ohm or less, and each preset change waits 32 cycles.
     - Built in ``gyrel_lf`` and ``gyrel_bias``. The model bench, which measures the preset path at each corner, is not built yet.
   * - R5
     - The pump fights the preset. With one enable, the PFD and pump run during hold and move vctrl by about 11 mV each way, so the gain reads 14 % low.
     - degrades the bandwidth margin
     - A separate cp_en holds the PFD in reset and turns the pump off.
     - Built in ``gyrel_core`` (cp_en drives the enables of the PFD and the pump). The logic bench is not built yet.
   * - R6
     - Change of divide ratio. After a write of N = 10 while locked at N = 8, the pump pins the ring at the band's top, windows count 31.2 and lock is declared 2.5 % off frequency, or never comes and nothing restarts the search.
     - blocks the design
     - Any write to the divide ratio restarts the search and trim. Lock needs four windows each within one count of 32 and together within one of 128. An acquisition without lock in 32 windows is a loss.
     - Logic bench cases. Not built yet.
   * - R7
     - Regulator bandwidth in the low bands. The pass device's gm follows the ring's current, so the regulator falls to about 83 MHz at 3.2 GHz and the margin to 53.4 deg.
     - misses ``phase_margin``
     - A band-switched bleed keeps the pass current the same in every band.
     - Built in ``gyrel_reg``. The model bench, which measures the regulator per band, is not built yet.
   * - R8
     - Binary band legs. Off legs still load the ring, so the steps shrink from 9/8 to 15/14 and cover only 2.44:1.
     - degrades the range margin
     - The band code is decoded to seven thermometer legs of growing width, about 13 % a step.
     - Built in ``gyrel_ring``. The vco bench and the rows ``range_low``, ``range_high``, ``band_overlap`` are not built yet.
   * - R9
     - Supply-jitter budget. At 3.2 GHz the ring's sensitivity reaches 5 /V, not 3 /V, so -30 dB of rejection gives 5 ps before the vdd-side share, and -30 dB was tied to no corner.
     - degrades the ``supply_jitter`` margin
     - Budgeted at 5 /V, with -30 dB at 100 MHz held at every corner and both temperatures. The row is read at clk_buf and the datasheet adds clkout.
     - psj bench and the rejection sweep. Not built yet.
   * - R10
     - The fdiv domain is untimed. During the gain measurement at N = 8 the Gray counter runs at up to 1.17 GHz while the flow times only 400 MHz.
     - degrades the logic's margin
     - fdiv is a second clock of 1.25 GHz in the flow's constraints, asynchronous to the reference.
     - Flow rows ``flow_setup`` and ``flow_hold``. Not built yet.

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
     - Built in ``gyrel_cp``. The pump bench, with real pulses, is not built yet.
   * - S2
     - Loss of lock is missed for frequency errors under 1/32. A loop pinned 2.5 % slow counts 31 or 32 in every 32-cycle window and slips a cycle every 40 reference cycles while locked stays high.
     - blocks the design
     - The lock detector keeps a running difference of fdiv and reference edges from the start of the lock test, and drops locked and declares a loss when it reaches two either way.
     - Logic bench. Not built yet.
   * - S3
     - The band search can fail at frequencies the ring reaches. Eight bands 13 % apart span 2.35:1 at one control voltage, so slow and cold the best count at the middle preset is 28 and the search asserts cal_fail.
     - blocks the design
     - The search keeps the closest band whatever its count, end bands included, and cal_fail is asserted only when acquisition in that band then fails.
     - Logic bench and ``cold_start`` at every corner. Not built yet.
   * - S4
     - A band chosen at one end of the temperature range has no budget for drift to the other. The search can land half a step plus one count off centre, which leaves about 4 % for drift within the 0.25 to 0.45 V range.
     - may lose lock in the field
     - The band's coverage must include the ring's full temperature shift. The vco bench must show that a band chosen at either temperature extreme holds its frequency at the other within 0.25 to 0.45 V.
     - vco bench. Not built yet.
