Control logic
=============

``gyrel_ctrl`` (``rtl/gyrel_ctrl.sv``) starts the PLL and keeps it locked. It is synthesisable SystemVerilog clocked by the 400 MHz reference (``clk``). After reset it holds the loop at the middle preset, picks the ring band, measures the ring's gain between the low and high presets and sets the pump code. From the low count and a third count on the bias cell's ladder it predicts where the loop will lock, holds vctrl there on the ladder, then releases the loop and watches fdiv for lock and loss of lock. Everything except one small counter runs on ``clk``. fdiv is counted by a 4-bit Gray counter that fdiv itself clocks, and the reference domain samples that counter through two flops and differences successive samples to get the fdiv edges of each reference cycle.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - Reference, 400 MHz
   * - rst_n
     - in
     - Reset, active low. Asserted at once, released on the second clk edge after it rises
   * - fdiv
     - in
     - Divided ring clock, up to 1.25 GHz
   * - addr[2:0], wdata[7:0], write
     - in
     - Register bus, sampled on the rising clk edge
   * - rdata[7:0]
     - out
     - Register addressed by addr (combinational)
   * - band[2:0]
     - out
     - Ring band
   * - icp[6:0]
     - out
     - Pump code, 0.7 uA a step
   * - divsel[2:0]
     - out
     - Divider select, N = 2 (divsel + 4)
   * - hold
     - out
     - Ties vctrl and the C1 node to vpre
   * - presel[1:0]
     - out
     - Preset: 0 low (0.27 V) and 1 middle (0.3175 V), as fractions of vdd, 2 high (the low preset plus the PTAT cell's span, 0.364 to 0.431 V at tt from -40 to 125 C), 3 the ladder code on pre
   * - pre[5:0]
     - out
     - Ladder code, vdd (0.34 + 0.34 pre / 63), 0.238 to 0.476 V at 0.7 V. Code 51 for the third gain count, then the acquisition preset
   * - en
     - out
     - Bias, regulator, ring and pump currents
   * - cp_en
     - out
     - PFD and pump switches
   * - locked
     - out
     - Lock declared
   * - cal_fail
     - out
     - Calibration has failed

Every output except rdata comes straight from a flop.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 18 16 50

   * - Step
     - Cycles
     - What happens
   * - Power-up
     - 64
     - en asserted, hold asserted, cp_en low, middle preset, band 4, target ratio
   * - Band search
     - 3 or 4 x (32 + 32)
     - At the middle preset and the target ratio, each band is given 32 cycles to settle, then fdiv is counted for 32 cycles
   * - Gain measurement
     - 3 x (32 + 160)
     - N = 8 (divsel 0) in the chosen band, fdiv counted for 160 cycles at the low preset, at the high preset and at ladder code 51 (presel 3), in that order
   * - Trim
     - 28
     - Sequential divider, first for the preset code (8 cycles), then for the pump code (20 cycles)
   * - Preset
     - 32
     - presel 3 with the predicted code on pre, at the target ratio, so that vctrl and the pump's servo settle near the lock point
   * - Acquisition and lock test
     - 4 x 32 or more
     - hold released, cp_en asserted one cycle later, fdiv watched in 32-cycle windows

cp_en is low whenever hold is asserted. Opening the loop drops cp_en one cycle before hold rises, and closing it releases hold one cycle before cp_en rises, so the pump never runs against a preset. A preset wait that follows an open loop is two cycles longer, so it still holds the preset for 32 cycles.

In the logic bench every corner locks 1022 cycles (2.555 us) after rst_n rises, from the model plant with the stand-in parameter sets (section Verification). The search there needs three counts, and the loop passes its first four windows.

Band search
~~~~~~~~~~~

The count of a band is the number of fdiv edges in 32 reference cycles, so a band that runs exactly at N times the reference counts 32. The search measures bands in the order of a successive approximation from the top bit down. It sets a bit, keeps it if the count is 32 or less, and goes on to the next bit. After three counts it has the highest band r whose count is at most 32, and it then counts whichever of r and r + 1 it has not measured yet. Of all the bands it counted, it keeps the one whose count is closest to 32, whatever that count is, end bands included, and the lower band on a tie. The rule is the same as the project's ``search_band`` applied to the counts the logic measured.

For example, at tt and N = 16 the bench's search counts band 4 (27), band 6 (35) and band 5 (30). Bands 4 and 5 are already known, so no fourth count is needed, and band 5 is kept, 2 counts off. A band 2 counts off is not a failure. The loop pulls it in from the middle preset, and cal_fail only follows a failed acquisition.

Gain measurement
~~~~~~~~~~~~~~~~

The gain measurement counts fdiv at N = 8 for 160 cycles at three points of the chosen band, each after 32 cycles for vctrl to settle. The first two are the low and high presets (presel 0 and 2), whose difference sets the pump code. The third is ladder code 51 (presel 3 with pre at 51, 61.52 % of vdd), which together with the low count gives the acquisition preset. We predict the preset from two voltages that the logic knows as fractions of vdd, and not from the high preset, so that the bias cell may make the high preset the low preset plus a span that follows the pump reference (design failure notes, Loop gain across temperature). Code 51 (0.4307 V at 0.7 V) lies at or above the high preset at tt (0.364 to 0.431 V from -40 to 125 C) and 4.3 mV below it at ss, 125 C (loop_gain_ends' preset reads), so the counts run low, high, then ladder, and the last step of vctrl is a short one at the hot end. The third count adds 192 cycles (480 ns) to every calibration.

pre changes to 51 when the high count ends, one cycle before presel moves to the ladder, and keeps it until the trim loads the preset code, so the ladder never shows another code during the count.

Gain trim
~~~~~~~~~

With dcount the high count minus the low count, the pump code is round(K N / dcount) with N the target ratio, rounded half up and held at 0 to 127, and 127 when dcount is 0 or negative. K is the trim constant register (reset value 280, the ``TRIM_CONSTANT`` localparam). The divider computes floor((2 K N + dcount) / (2 dcount)) by 18 restoring steps on an 18-bit numerator, so nothing is truncated or wrapped before the limit is applied. At tt the bench measures 201 and 416 at N = 16, so dcount is 215, 4480 / 215 = 20.84 and the code is 21.

Acquisition preset
~~~~~~~~~~~~~~~~~~

The loop is released from the ladder code nearest the vctrl at which fdiv would count 20 N in the gain measurement's 160 cycles at N = 8, which is where the loop will lock at the target ratio. We draw a line through count_low at the low preset and count_ladder at ladder code 51 and read it at 20 N, in 64ths of a code:

  code64 = 478 + floor((20 N - count_low) 2722 / (count_ladder - count_low))

The code is floor((code64 + 32) / 64), held at 0 to 63. The low preset (0.27 V at 0.7 V) lies at code (0.27 / 0.7 - 0.34) / 0.34 x 63 = 8.47, or 542.1 in 64ths. 478 is that less one code, because the band curves bow above the line through the two counts. 2722 is the span from the low preset to code 51 (3264 - 542.1 = 2721.9, rounded). With no gain on the ladder (count_ladder at or below count_low) the code is 21, the code nearest the middle preset, whatever the high count gives the trim. The rule is the project's ``predicted_preset``, with the ladder code in ``GAIN_LADDER_CODE``.

For example, at tt the bench measures 201 at the low preset and 418 at code 51 at N = 16, so the line is read 119 counts above the low count, code64 = 478 + 1492 = 1970 and the code is 31 (0.3551 V at 0.7 V). The same counts at N = 8 give code64 = -37, which rounds to code 0.

The logic folds the rounding into the numerator, which leaves one division by the ladder span (count_ladder - count_low):

  code = floor(((510 span + 2722 (20 N - count_low)) / 64) / span)

The numerator is formed in the first trim cycle, with the constants as shifts and adds (2722 = 2048 + 512 + 128 + 32 + 2), and clamped to 0 .. 64 span - 1 in the second, so six restoring steps on the trim's divider give the saturated code directly. The pump code's division follows on the same registers. With no gain on the ladder the six steps are skipped and code 21 is loaded, and with dcount at 0 or below the pump code's division is skipped and the code is 127, so the trim takes 28 cycles with both divisions, 21 or 9 with one and 2 with neither.

We ran the RTL at 3c48aa9, which took the preset from the low and high counts with a span of 2711, through the trim for every pair of counts from 0 to 2047 at every ratio on Verilator (21 million pairs, a C++ testbench of our own that loads the counts into the sequencer's registers through ``--public-flat-rw``, not part of the logic bench), and every code and every read of register 5 agreed with ``predicted_preset`` as it was then. That sweep has not been repeated for the ladder count. The present form is checked by the logic bench's trim_rounding and acquisition_preset cases.

pre keeps its code through the preset wait, the acquisition and lock, and presel stays 3 while the loop runs, so presel never changes on a hold edge. A loss presets the loop from the same code. Every new calibration (reset, a restart, a ratio write, the search after a second loss) starts from code 21, so with the trim overridden, when no gain is measured, the ladder sits at code 21.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

From the release the logic counts fdiv in back-to-back 32-cycle windows and keeps a running difference of fdiv edges minus reference edges. A lock run starts with the difference at zero. Each window must count 31 to 33, and the difference must stay within one either way. After four such windows locked is asserted. The sum of the four windows is 128 plus the difference at their end, so this also holds the sum within one of 128. A window that fails, or a difference of two, starts a new run at the next window.

Once locked, the running difference is kept, and a window outside 31 to 33 or a difference of two either way drops locked at once and is a loss. A loop 2.5 % slow counts 31 or 32 in every window, but it slips a cycle every 40 reference cycles, so its difference reaches two in about 80 cycles. An acquisition that has not locked after 32 windows is a loss as well.

A first loss opens the loop and presets it for 32 cycles at the same ladder code, then acquires again in the same band with the same pump code. A second loss starts a new search and trim. If acquisition in the band chosen by that new search fails twice without locking, the logic stops with cal_fail asserted, hold asserted at the middle preset and locked low, until a restart or a write of the ratio. A lock clears that condition, so a later loss of lock only ever leads to a new search. Any write to the ratio register, and a restart, calibrates again from the band search.

fdiv counter and reset
~~~~~~~~~~~~~~~~~~~~~~

The only fdiv-clocked logic is the 4-bit Gray counter and a two-flop reset synchroniser. rst_n clears both at once, and the counter leaves reset on the second fdiv edge after rst_n rises, so it stays cleared while the ring is off. The reference domain samples the counter through two flops. Because one bit changes an edge, a sample taken mid-change reads the old or the new count. Up to 15 edges a reference cycle difference correctly, against about 3 at the fastest fdiv. Window counts saturate at 2047.

For the flow, fdiv is a second clock of 1.25 GHz, asynchronous to clk. The paths from ``fdiv_gray`` into ``gray_meta`` are the crossing, and ``fdiv_reset_sync`` and ``reset_sync`` are reset synchronisers.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 6 10 10 8 56

   * - Address
     - Name
     - Bits
     - Reset
     - Content
   * - 0
     - ratio
     - 2:0
     - 0x04
     - Target divsel (N / 2 - 4). Values above 4 are held at 4. Every write restarts calibration
   * - 1
     - band
     - 7, 2:0
     - 0x04
     - Bit 7 enables the band override in bits 2:0. Reads the band in use
   * - 2
     - trim
     - 7, 6:0
     - 0x00
     - Bit 7 enables the pump code override in bits 6:0. Reads the code in use
   * - 3
     - k_low
     - 7:0
     - 0x18
     - Trim constant K, bits 7:0
   * - 4
     - k_high
     - 3:0
     - 0x01
     - Trim constant K, bits 11:8
   * - 5
     - control
     - 0 (write), 5:0 (read)
     - 0x15
     - Write 1 to bit 0 to restart calibration. Reads the ladder code pre (51 from the end of the high count until the trim loads the preset code)
   * - 6
     - status
     - 6:0
     - 0x00
     - Bits 3:0 state, bit 4 locked, bit 5 lost lock (set by any loss, cleared by writing 1), bit 6 cal_fail
   * - 7
     - gain
     - 7:0
     - 0x00
     - dcount of the last trim, held at 0 to 255. Read only

Overrides act on the outputs at once. The band override makes calibration skip the search, and the trim override makes it skip the gain measurement and the trim. K is used at the next trim. Note that writes in the two cycles after rst_n rises are lost, because the logic is still in reset.

.. list-table::
   :header-rows: 1
   :widths: 8 20 8 20

   * - State
     - Name
     - State
     - Name
   * - 0
     - power-up
     - 5
     - trim
   * - 1
     - band settle
     - 6
     - preset
   * - 2
     - band count
     - 7
     - acquire
   * - 3
     - gain settle
     - 8
     - locked
   * - 4
     - gain count
     - 9
     - failed

Verification
------------

The cocotb testbench in ``tb/`` closes the logic's loops around the project's z-domain plant (``gyrel.plant``). On each rising reference edge it reads the outputs, steps the plant by one reference period and drives fdiv's rising edges where the plant puts them, with a falling edge between. It checks in every cycle that cp_en is never high with hold asserted and that each gain count runs at divsel 0 on its own preset (presel 0, 2, then 3 with pre at 51), and it repeats each search, trim and acquisition preset with ``gyrel.rules`` on the counts the logic measured. Through every preset wait presel must read 3 and pre the rule's code (the prediction after a trim, the same code after a first loss and 21 otherwise). With presel at 3 the plant's vpre is vdd times ``ladder_fraction(pre)``, so the third gain count reads the band curves at 61.52 % of vdd. The plant is the model, not transistors. Its parameter sets in ``tests/cases/`` are stand-ins typed in from the first closed loop, except the two ends of the drift cases, so the lock times below will move when measured sets replace them. Where exact counts matter, the cases use a table of fixed frequencies instead of the plant. The table gives each band a frequency at the low, middle and high presets and at ladder code 51, and runs at the middle one on every other ladder code.

The logic bench (``python3 benches/logic.py``, run as ``signoff sim signoff/gyrel.toml logic --corner tt``) runs every case on Icarus 13 and on Verilator 5.046 with ``--timing``, then the reset test on Icarus, and lints the RTL with ``verilator --lint-only -Wall``. It prints ``failures`` (cases failed over both simulators, a case that did not run, a lint warning and a reset test that did not finish count as failures) and ``unknown_outputs``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 54

   * - Case
     - Source
     - Checks
   * - cold_start (tt, ss, ff)
     - plant
     - Locks from reset at N = 16, holds lock for 400 cycles within 0.5 % of 6.4 GHz, prints the lock time
   * - pinned_low
     - plant, ring held at 6.24 GHz
     - A loss is reported and locked never stays high more than three windows
   * - slip_after_lock
     - table
     - A locked loop whose fdiv falls 2.5 % slow loses lock within four windows
   * - band_gap
     - plant, bands scaled so that 6.4 GHz falls midway between two
     - The chosen band counts at least 2 off 32 and reaches 6.4 GHz within 0.25 to 0.45 V, and the loop locks without cal_fail
   * - ratio_change
     - plant
     - A write of N = 12 while locked drops locked, searches and trims again, and locks within 0.5 % of 4.8 GHz
   * - acquisition_timeout
     - plant with the pump disabled, trim overridden
     - First loss exactly 32 windows after release, two acquisitions, a new search, two more, then cal_fail and status 0x69
   * - trim_rounding
     - table
     - Codes 0, 1 (8 / 16), 0 (8 / 17), 21 (20.5), 52 (51.5), 43, and 127 for 247.2, for K = 4095 over dcount 1, and for dcount 0 and negative. The ladder count is 100 above the low count in every case, so a trim taken from it would show
   * - acquisition_preset
     - table
     - Codes for low and ladder counts 0 and 2047, a ladder count saturated at 2047, equal counts and a gain of the wrong sign on the ladder, with and without gain between the presets (21), a prediction far above and far below the ladder (63 and 0, the first with no gain between the presets), the rounding edges at both ends (1 and 0, 62 and 63), a negative offset that floors, and 150 and 350 at every N from 8 to 16 (10, 18, 27, 35, 44). pre, presel and register 5 are read in each preset wait, and a restart with the trim overridden gives 21
   * - registers
     - table
     - Reset values, read and write of every register, the ratio limit, both overrides, K, restart, lost lock cleared by writing 1, register 5 after a trim and after a restart
   * - dead_ring
     - plant with no fdiv edges
     - Two searches, code 127 in both trims, cal_fail and locked low
   * - search_table
     - table
     - End bands at both ends, two ties that go to the lower band, at most four counts a search
   * - temperature_drift (calibrated cold, hot)
     - plant at ff drifting between -40 and 125 C
     - Calibrates and locks at one end, then drifts to the other over 4000 cycles, with locked high throughout, no loss counted, the band held, vctrl within 0.25 to 0.45 V and clkout within 1/32 of 6.4 GHz (the lock test's window). Prints the band, vctrl at both ends and the largest phase error
   * - reset test
     - none
     - Every input driven X and then Z before and during reset, then 200 cycles with legal inputs: any output with an x or z bit counts

A tile calibrates at the temperature it wakes at and may then heat or cool by up to 165 C while it runs. The drift cases run the plant of ``gyrel.drift``, whose band curves move between two parameter sets of ff at -40 and 125 C. At every vctrl point of a band the frequency is the linear interpolation in temperature between the two ends, and so are the pump's current at each code and the presets, which the PTAT cell makes follow temperature. The filter and the regulator are those of the cold end. Both ends are generated by ``tests/cases/parameters_ff_ends.py``, the band curves and vreg from the vco bench's tuning reads at ff and the pump, the presets and the trim constant from the loop_gain_ends bench's sets at the same end (``signoff sim`` at ff of 097be2e and 0958b79, transistors). The pump at code 25 is 12.8 uA at -40 C and 22.2 uA at 125 C, and the high preset 0.3785 and 0.4468 V. The filter and the regulator come from the typed-in ff set, whose band curves are not used here, because against the vco bench's reads at -40 C its bands run fast by up to a quarter, most at 0.25 V.

After lock the temperature is held for 200 cycles, then moves linearly to the other end over 4000 cycles (10 us) and is held there for 400. That is about a hundred times faster than a tile heats, and still slow against a loop of 13 to 18 MHz. The phase error that the drift leaves is the loop's tracking error of the frequency ramp.

The cases hold the band and pump code that the logic picked at the first end, as the logic does. On these two sets the model crosses over at 14.69 to 15.40 MHz calibrated and run at -40 C and at 13.26 to 15.02 MHz at 125 C after that calibration, and at 15.02 to 16.91 MHz calibrated and run at 125 C and at 16.61 to 17.37 MHz at -40 C after it, over N = 8 to 16 (``gyrel.loop.held_rows`` on the two sets with the picks of ``gyrel.loop.trimmed``, model). The cases judge lock, band and vctrl, not the bandwidth, and hold lock both ways. The bandwidth at the other end is judged on transistor block runs by the loop_gain_ends bench (datasheet, Lock across temperature).

Calibrated hot at N = 16, the search counts band 5 at 30 and band 6 at 34 and keeps the lower band on the tie, so both cases lock in band 5. Band 5 needs 0.327 V at -40 C and 0.354 V at 125 C. From the same two sets, the lock point of every ratio stays within 0.25 to 0.45 V at both ends, whichever end picks the band. The tightest are N = 12 picked cold, at 0.394 V hot, and N = 14 picked hot, at 0.306 V cold (``search_band`` on the counts at the middle preset, not run on the logic).

Results of the run ``signoff sim signoff/gyrel.toml logic`` of the RTL and parameter sets of ec5ed58 (model plant; stand-in parameter sets, and the generated ends for the drift cases):

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - failures (30 cases over both simulators)
     - 0
   * - unknown_outputs
     - 0
   * - Lock after reset, tt, ss and ff
     - 2.555 us each
   * - Lint warnings
     - 0
   * - Drift cases, band
     - 5 both ways
   * - Drift cases, vctrl at -40 and 125 C
     - 0.3270 and 0.3536 V
   * - Largest phase error in the drift, cold to hot and hot to cold
     - 7.01 and 6.21 ps
   * - clkout off 6.4 GHz during the drift
     - -0.045 to +0.042 %
   * - CPU time of the bench
     - 66.8 s

The fault ``tests/faults/logic_lock_without_running_difference.patch`` stops the lock detector from watching the running difference once locked. With it applied to a copy of 3c48aa9, slip_after_lock failed on both simulators and the bench printed ``failures = 2`` (``signoff sim``, 56.6 CPU-s).

Implementation
--------------

The logic goes through the stock OpenROAD flow of the ASAP7 platform in OpenROAD-flow-scripts, at 400 MHz from ``clk`` with fdiv as a second clock of 1.25 GHz asynchronous to it. It must route with no violation and keep non-negative setup and hold slack at the slow and fast corners with a 5 % derate (rows ``flow_setup``, ``flow_hold`` and ``flow_route``).

``flow/run.sh`` runs the flow from an empty ``build/flow`` with ``flow/config.mk`` and ``flow/constraint.sdc``, so nothing is reused from an earlier run. Yosys reads the SystemVerilog through read_slang and synthesises at the slow corner (``CORNER = WC``), because the platform's default corner is the fast one. Placement, repair and the final reports see both corners (``CORNERS = slow fast``, with the platform's SS and FF NLDM libraries). The core is square at 30 % utilisation with a placement density of 0.5, and hold is repaired with a margin of 20 ps. Every cell is padded by two sites on each side, so that no two cells abut. Pin access then has no rows of neighbours to resolve and takes about a third of the time, and the detailed router is left fewer violations after its second pass. The detailed router reuses the access points that global routing found and kept in the database (``-no_pin_access``), and the final report skips the IR-drop analysis, which nothing reads. After the final report, ``flow/corner_slack.tcl`` writes the worst setup and hold slack of each corner on its own to ``6_corner_slack.rpt``, because the stock report gives only the worst over both. The flow runs on one thread unless ``NUM_CORES`` is set. On four threads it made the same route, with the same slack to the picosecond, for 11 % more CPU time (410 against 363 CPU-s, both by hand with ``/usr/bin/time -v`` at the commit that made one thread the default), and in CI the flow shares its cores with the benches.

Constraints
~~~~~~~~~~~

The SDC is in the platform's units, ps and fF. fdiv is timed at 1.25 GHz because it reaches about 1.17 GHz during the gain count at N = 8. The two clocks are in asynchronous groups, so nothing between them is timed. This is safe because only the Gray counter crosses, and rst_n enters each domain through its own synchroniser (section fdiv counter and reset). Note that the groups put no bound on the skew between the Gray bits, which the crossing relies on. We read it once by hand in OpenSTA on the routed block of the run below: the four bits reach gray_meta 202 to 222 ps after the fdiv edge at slow and 95 to 103 ps at fast, so they differ by at most 20 ps against fdiv's 800 ps period. No check repeats this in CI. Both clocks carry 20 ps of uncertainty for edge jitter, and every delay is derated by 0.95 early and 1.05 late. Inputs are driven by a BUFx2 and every output drives 4 fF.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Ports
     - Delay (ps)
     - Reason
   * - addr, wdata, write (in)
     - 50 to 1000
     - The tile's bus master launches on clk and keeps 40 % of the cycle for its own logic and wires
   * - rdata (out)
     - 0 to 1000
     - Combinational from addr and captured by the bus master at the next edge, 40 % on its side. With the inputs' 40 % this leaves 20 % for the read mux
   * - rst_n (in)
     - 50 to 1000
     - Only clears the two reset synchronisers, so it gets the bus budget
   * - band, icp, divsel, hold, presel, pre, en, cp_en (out)
     - 0 to 1250
     - The analog core takes them as levels, and half a cycle is left for the wires into it
   * - locked, cal_fail (out)
     - 0 to 1000
     - To the tile's status register, with the bus budget

Results
~~~~~~~

The flow bench (``python3 benches/flow.py``, run as ``make flow``, which is ``signoff sim signoff/gyrel.toml flow`` followed by the picture) runs the flow and reads its final reports. Slack comes from ``6_corner_slack.rpt``, the routing violations from the detailed router's report ``5_route_drc.rpt``, which must agree with the last count in its log, and the area and cell count from the final metrics (``6_report.json``). A missing or unreadable report stops the bench with an error. The figures below are from the flow bench (``signoff sim signoff/gyrel.toml flow``, one thread) at a9e1d40 with the third gain count in the logic (OpenROAD 26Q2, Yosys 0.69).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 54

   * - Figure
     - slow
     - fast
     - Worst path
   * - Setup slack (ns)
     - 0.0528
     - 0.2853
     - addr[0] to rdata[0], set by the port budgets. In the fdiv domain the worst is 0.519 ns
   * - Hold slack (ns)
     - 0.0458
     - 0.0167
     - gray_sync[3] into fdiv_previous[3] at fast

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - Routing violations
     - 0
   * - Die area
     - 1227.5 um2 (35.0 um square)
   * - Cell area, fill excluded
     - 321.0 um2
   * - Cells, fill excluded (taps and ties included)
     - 2936
   * - CPU time of the flow (user and system)
     - 470 s
   * - Wall time on one thread
     - 474 s

The cells are 240 flip-flops, 1455 logic gates, 470 inverters, 208 buffers from timing repair, 34 clock buffers and inverters, 286 taps and 243 ties. At 3c48aa9, with the preset taken from the low and high counts, the block had 227 flip-flops in 2824 cells and 304.6 um2 on 1171.1 um2 of die, with a setup slack of 0.0909 ns and a hold slack of 0.0176 ns, in 464 CPU-s. The third count adds 13 flip-flops, the ladder span's 12 and a second bit for the preset of the count under way. Before the acquisition preset (8bf9969) the block had 220 flip-flops in 2264 cells and 249.7 um2 on 963.1 um2 of die, and the flow took 336 CPU-s. The preset's arithmetic costs the rest (design failure notes, Logic flow). In the run at 8bf9969 detailed routing took about 60 % of the CPU time, most of it in two passes of about 90 CPU-s each, the second of which reroutes every net. The tie cells are there because the kit's only flip-flop with an asynchronous clear, DFFASRHQNx1, also has an asynchronous set, and the unused one of each is tied high by a cell of its own (220 of the 223 at 8bf9969). At 8bf9969 the worst paths and the slack of each corner were also read again by hand in OpenROAD's timer on ``6_final.odb`` with its SPEF, which gave the same numbers.

``doc/plots/logic_layout.png`` is the routed block from ``6_final.gds``, drawn by ``benches/plot_layout.py`` with KLayout's Python module (``make logic-layout``, run by ``make flow``). It shows the die outline and metals M1 to M6. M1 and M2 carry the rails and the cells' local wiring, M5 and M6 the power grid's stripes, and the pins sit on M4 and M5 along the left, right and bottom edges. The GDS and DEF stay in ``build/flow`` and are not committed.

.. image:: plots/logic_layout.png
   :width: 50%

The fault ``tests/faults/flow_fdiv_period_in_ns.patch`` types fdiv's period as 0.8, in ns, where the SDC counts in ps. With it applied to a copy of the project at 3c48aa9, the flow bench there (``signoff sim``) printed a setup slack of -0.2574 ns at slow and -0.1287 ns at fast, so ``flow_setup`` failed, while hold (0.0042 ns) and routing (0 violations) stayed met. That run took 466 CPU-s.
