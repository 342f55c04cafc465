Design failures
===============

Each note gives what was tried, why it failed and what replaced it. The runs are the block benches and settling runs named in each note, on the schematic unless it says otherwise.

Bias cell
---------

vpre left floating with hold low
   The first cut switched the preset legs off with hold low and left vpre floating. The pfet leg switches leak about three times more than the nfet ones, so vpre drifted to 0.62 V (0.67 V at ff, 125 C) and 48 to 59 nA leaked through the open filter switches into vctrl. A 2 x 400 kOhm keeper then held vpre near vdd/2, which kept that leakage under 1.1 nA at every corner for 0.9 uA from vdd. With the acquisition preset the keeper went: a five-transistor follower of vctrl now holds vpre after release, so the off preset switches have about vctrl on both sides however far vctrl moves (see the follower's offset below).

Slow start of the pump reference
   With a 100 kOhm tail resistor and 0.3 pF on the mirror gate, the reference took 76 ns to start at ss, -40 C (117 ns from the zero-current state), because the amplifier slewed the mirror gate with about 2 uA. A 50 kOhm tail and 0.15 pF bring this to 28 ns and 44 ns, with no ringing.

Pump reference following supply ripple (open)
   The V of the V/R reference is vdd/2 from a 400 kOhm divider, and the reference amplifier follows it well past 100 MHz. Without a capacitor on vref the cell's output current moves by 1.47 % for every 10 mV on vdd at 100 MHz, as much as at DC, so 20 mV peak to peak on vdd moves the down current and the amplifier tails by about 1.5 % each way, while the up sources, whose gate is held to vdd, stay put. In lock the difference reaches vctrl through the pump's off branch (see the charge pump's note on supply ripple). The 0.27 mV on vctrl from the bias cell alone, measured with the cells of that time, had fallen to 0.022 mV in the loop at 6293f40 (see the split below).

   We tied vref to vss with a capacitor, C24. With 0.05 pF, a 16 MHz corner with the divider's 200 kOhm, so the current moves 0.17 % for every 10 mV at 100 MHz, 8.5 times less. The cost is the power-up. With en low the divider's footer is off and vref sits at vdd, so once en rises the capacitor discharges to vdd/2 with a 10 ns time constant (14 ns at ss), and the pump's servo has to follow it within the 80 ns preset wait. The pump bench's power-up used to start vref from zero with every other node of the bias cell. It now starts vref and dfoot at vdd, where en low leaves them. The other benches start the bias cell from an operating point, which gives vref its DC value, except the model bench's preset run, whose preset legs do not use vref (its time constant read 5.089 ns with and without C24, the bench's deck run alone at tt). We tried three values:

   .. list-table::
      :header-rows: 1

      * - C on vref
        - Corner
        - Current change at 100 MHz for 10 mV on vdd
        - Servo settling, tt, ss, ff
        - Result
      * - none (6293f40)
        - none
        - 1.47 %
        - 54.2, 60.5, 42.1 ns
        - before
      * - 0.05 pF
        - 16 MHz
        - 0.17 %
        - 51.2, 63.5, 39.1 ns
        - not kept (below)
      * - 0.1 pF
        - 8 MHz
        - 0.066 %
        - not settled at tt, the up gate still moving 0.31 mV over the record's last fifth
        - dropped
      * - 0.2 pF
        - 4 MHz
        - 0.034 %
        - not settled at tt, 1.55 mV over the last fifth
        - dropped

   The current changes come from an .ac of the bias cell alone at tt, its pump outputs held at 0.3 V. The settling with 0.05 pF is the pump bench's (``signoff sim``, schematic, 8fc946d), and 54.2 ns without is the same bench's at 6293f40. The other settling figures come from the bench's power-up deck of the middle code run alone on the cells of 6293f40, with the capacitor added where there is one and vref starting at vdd. With C24 and every node from zero, as the bench started before, the same deck reads 63.0, 19.0 and 52.3 ns. A vref that rises from zero raises the reference current slowly, which at ss spares the servo its undershoot. The same runs read the mismatch rows at 1.39, 1.98 and 1.31 % without offsets, 5.14, 6.52 and 5.36 % with worst-direction offsets and 0.80, 0.87 and 0.99 % over the seeds at tt, ss and ff. At tt they equal the bench's figures at 6293f40, and at ss and ff the README's. We did not run the pump bench at ss and ff without C24. At the two crossings where the servo was already unsettled (Charge pump notes) it stays unsettled at 109 ns, with the last fifth moving 0.30 mV instead of 0.42 mV at ff, -40 C with passives at 1.2, and 0.68 mV instead of 0.99 mV at ss, 0.665 V, -40 C (the power-up deck alone, vref from vdd). As an accumulation-mode MOS capacitor like the filter's C1, C24 takes about 5 um2.

   In the locked loop the cut moves the figures only a little, because the bias cell's share had already become small:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vctrl at 100 MHz, before and after
        - vreg at 100 MHz, before and after
        - TIE at clk_buf, before and after
        - TIE at clkout, before and after
      * - tt
        - 0.137, 0.141 mV
        - 0.186, 0.176 mV
        - 4.00, 3.92 ps
        - 5.05, 4.97 ps
      * - ss
        - 0.169, 0.152 mV
        - 0.295, 0.255 mV
        - 5.59, 5.26 ps
        - 5.94, 5.77 ps
      * - ff
        - 0.123, 0.128 mV
        - 0.121, 0.118 mV
        - 4.41, 4.38 ps
        - 4.67, 4.65 ps

   The figures after come from the loop bench at 8fc946d (``signoff sim``, schematic, transistors). Before comes from the loop bench at 6293f40 at tt, and at ss and ff from the ripple deck of the run after, run again offline with the cells of 6293f40, so both start from the same state. That rerun reads 4.01 ps at tt against the bench's 4.00 ps at 6293f40, and the ripple deck run again unchanged repeats the bench's figures at every corner. The largest change is on vreg at ss, where the regulator's bias current comes from the same mirror. Ripple on the bias cell's supply alone (tt, offline, the same deck) gives 0.022 mV on vctrl and 0.011 mV on vreg without C24, and 0.008 and 0.001 mV with it. The rest of vctrl's ripple comes from the pump and the oscillator path (charge pump note).

   C24 was not kept. Merged with the smaller C64 of the pump's servo (Charge pump, Servo settling at the crossings), the pump bench stopped at ff on "timestep too small" in its power-up deck for code 43, 5.5 ns in, and at ss, 0.665 V, -40 C no operating point was found for the DC sweep of code 14 (pump bench, ``signoff sim`` at 96cf4ee, schematic). Each change ran through on its own. There was no time left to find the cause, so the servo's change was kept, because it mends a row at two crossings, and C24 was taken out again. The bias cell therefore still passes supply ripple into the pump's reference.

   A block deck of the pump, its bias cell and the PFD (Charge pump, Supply ripple through the off branch) later showed why C24 did so little in the loop. At tt the bias cell's share reaches vctrl at about 130 degrees from the pump's own share and partly cancels it, so C24 alone raises the current into vctrl at 100 MHz from 13.4 to 17.2 nA. At ss it lowers it from 28.9 to 21.3 nA, and at ff it raises it from 12.9 to 15.5 nA, which matches the loop's figures above. Since C24 makes tt and ff worse, it was not put back, and its power-up and the stops beside C64 were not looked into again (attempt 3 in that note).

Preset legs switched off by a header at 125 C
   The first cut of the ladder turned the four preset legs off at presel 3 with a 2000-fin lvt pfet header above ta and tb and a second nfet in series with ba. At ss, 125 C the header leaked 10 uA into vpre through R5 and R6, which lifted the ladder's code 0 by 2.5 codes (235.2 mV against 226.1 mV). The legs now keep their own switches, and act_n comes from a three-input NAND with ladder_on_b (N38, N39), so presel 3 drops act and every leg with it. The ladder's own header and footer are rvt for the same reason. The three old presets then read within 0.41 mV of the cell before the ladder at tt, ss and ff.

Ladder span a code short at ss
   With the code drivers at about 4 % of their legs and a 15 Ohm header and footer, the levels ran from +0.34 % of vdd at code 0 to -0.54 % at code 63 at ss (one code), and the span was 0.53 % of vdd short at tt. The drivers have no counterpart in the fixed legs, and the rails drop with the ladder's current, so the span shrinks as the devices slow. Doubling every driver, shunt and rail device halved that, and the bit legs were then made 1.05 % stronger against the fixed legs. Every code now reads within 0.70 code of 34 + 34 k / 63 % of vdd at ss and within 0.35 code at tt and ff.

Follower offset at 125 C (open)
   The follower's error is set by the leakage into vpre after release against its transconductance, and by the five-transistor amplifier's own offset, which changes sign across the vctrl range. With a 4-fin tail it read +15 mV at vctrl 0.25 V at ss, 125 C, because 0.5 to 0.8 uA leaks from the ladder's header and the preset switches into vpre there. The 8-fin tail, the 16-fin slvt pair and l=60n now give +9.4 to -4.3 mV from 0.25 to 0.45 V at ss, 125 C (+10.5 to +0.6 mV at ff, 125 C), +2.7 to -3.7 mV at tt, +2.2 to -2.0 mV at ff, -40 C and +1.4 to -4.5 mV at ss, -40 C. A follower twice that size read +6.9 to -5.8 mV at ss, 125 C, but during hold its pull against the ladder moved the codes by up to 0.9 code at ss and the old presets by 0.5 to 0.7 mV, so it was not kept. A stacked header took about 1 mV off the error, because the junctions of the island's pfets leak too, and was dropped. The 5 mV is still missed at 125 C.

PTAT cell's start-up stopped ngspice
   The first start-up of ``gyrel_ptat`` latched. A copy of the small nfet pulled a 1 MOhm resistor down through a pfet that the start-up's own output turned off, and two minimum inverters between the detector and the kick device made the kick a clean logic level. In the benches' decks ngspice stopped on "timestep too small" right as the detector fell through the first inverter's threshold, with the step shrinking to about 1e-22 s. It named en as the troubled node, which was misleading. That hit the pump bench's power-up runs at tt, ss and ff at -40 C, and 10 to 15 of 23 block decks in each -40 C run of ``make ptat``, which then needed a rerun at a 10 ps step. Small capacitors on the latch's nodes and a filter on the kick's gate only moved the stops to other seeds. The latch and the inverters are gone: the 1 MOhm now goes straight to vdd and the detector drives the kick device (rvt, so that its leakage at 125 C stays small) directly. Once the core runs, the detector sits within a few tens of mV of vss, and the start-up costs under 0.75 uA. With 20 fF on the header's output, where core_supply rang from step to step under trap, all 107 hand decks of the stops, 17 of which had stopped with the latch, run to their ends, and ``make ptat`` needs no rerun at any corner or temperature. The reference's and the span's figures moved by under 0.3 %. The bias cell's and the regulator's operating points with the new cell beside them, the vco bench's and the model bench's regulator noise deck also needed ``rshunt=1e10``, as the pump's decks already had (the noise deck stopped at ff in the clean-clone run of 097be2e and at ss, 0.665 V, -40 C in ``make crossings``). The pump's pulsed decks found no operating point even with it at ss, 0.665 V, -40 C and under the servo fault at ff, and found it by hand with 1 GOhm, so a pump deck without an operating point now runs again once with 1 GOhm, which adds at most 0.7 nA a node, and the pump benches print ``op_retries``.

Closing the loop
----------------

The loop was first closed with every block behavioural (``spice/behavioural.spice``), then the blocks were swapped for their transistors one group at a time: filter and bias, dividers, PFD, then the oscillator path and the pump together. Each swap kept the loop locking at tt, except the last.

Pump gate floating before cp_en
   The first settling run with every block on transistors slipped cycles and never locked. The pump's up gate sits on a 1 pF hold capacitor to vdd, which holds it while cp_en is low, so it started at vdd with the up sources off. Only the down current reached vctrl, and the servo, with its 1 uA tail, moves the gate about 1 mV/ns. A switch now ties the up gate to the servo's load diode, which sits at the matched bias, whenever en is low, and the settling run starts the gate where that preset leaves it. Making the servo itself faster is still open.

Loop bench
----------

Oscillator read before the bias had started
   The first characterisation runs were 10 ns long, with the filter and vreg preset by ``.ic``. The bias cell takes 20 to 45 ns to start from zero, and the regulator's tail current with it, so vreg sagged by up to 45 mV and the ring read 7 to 15 % slow. Setting the other nodes from a settled run did not help, because the devices' internal nodes cannot be preset and their start disturbs the bias loop again. The ring is now read with vctrl held, in one run of eight 5 ns segments after a 30 ns power-up.

Settling run ending on a digital event
   The first behavioural settling run stopped with "timestep too small" exactly at its stop time, where an event of the XSPICE oscillator fell. The stop time is now set a fraction of a time step off the grid of events.

Ripple run not settled at ss
   The ripple run starts the loop at the vctrl solved from the held-vctrl sweep, with the reference on a divider edge, and first turned the ripple on 10 ns later. At tt that was enough (phase error within 3 ps before the ripple starts), but at ss the loop was still pulling in. The phase error swung from -34 to +16 ps through the ripple window, so the run read 38 ps TIE at clk_buf, while the last one to three ripple periods read 5.6 to 6.3 ps (ripple bench, transistors, ss). The ripple then started 30 ns after the pump, and with the smaller C1 of the next note the run read 5.0 ps at ss and 2.8 ps at ff (loop bench, ``signoff sim``, transistors). The ss run was still pulling in, though, with a worst phase error of 47 ps and a mean of -35 ps through the ripple window, because the vctrl solved from the held-vctrl curve (341.3 mV) was 1.7 mV above the one where the acquisition locked (339.6 mV), and that offset drains through the filter's zero. The ripple run now starts at the vctrl where the N = 16 acquisition locked, after that run. At ss it then reads a worst phase error of 5.0 ps (mean -2.0 ps) and 5.6 ps TIE at clk_buf (loop bench, ``signoff sim``, transistors), and the loop bench takes 15 minutes there instead of 13.

Ripple run started 15 ns ahead of the ripple
   To save CPU we tried starting the ripple 15 ns after the pump instead of 30 ns, with the reference held low until its first compared edge. The phase error at the first edges after cp_en was -9.5 ps at tt, -11.7 ps at ss and -7.9 ps at ff, the same to 0.1 ps as with the reference toggling from the start, so the early reference edges had not moved the divider. The loop then swung to +7.8, +1.4 and +13.4 ps about 15 ns later, because vreg and the ring are still settling from their operating point when the pump starts. With the ripple on from 15 ns the window held part of that swing, and the run read 4.6 ps TIE at clk_buf at tt (4.0 ps before), a worst phase error of 13.8 ps at ff (8.7 ps before) and saved 40 CPU-s a corner (loop bench, ``signoff sim``, transistors). The 30 ns start stays.

Operating point lost with the netlist's order
   After the analog cells were redrawn, their netlists held the same devices in another order. The next CI run's ripple run at tt found no operating point for its start at the locked vctrl of 360.927 mV (gmin stepping stopped on a singular matrix in the pump), where the run before had found one. The same deck converged with vctrl at 360.9 or 361.5 mV, or with the shunt on every node at 1 GOhm or 100 GOhm instead of 10 GOhm, so the point is sound and the solver's path is fragile. A failed operating point is now tried once more with a 1 GOhm shunt, and the loop bench prints how often that happened (``op_retries``).

Lock at ss from the middle preset
   The acquisition from the middle preset at ss, 125 C, N = 16 ended with a worst phase error of 20.1 ps over the last 20 cycles and a mean of 10.9 ps (fdiv late), against 4.0 and 1.0 ps at tt (CI run of the loop bench, transistors). We first read the mean as a static offset of the pump, because the pump bench reads +9.1 ps of lock offset at ss. The phase error at each reference edge shows otherwise: it falls from 280 ps at 30 ns to 142 ps at 100 ns and 6 ps at 250 ns, a tail with a time constant near 80 ns, while vctrl creeps from 336 to 339.4 mV. That is the loop's slow pole near the filter's zero, 1/(R C1) = 86 ns at ss with both passives 20 % high. The start at the middle preset leaves band 7 3.1 % slow, the C1 node must move by 7 mV, and the pump can only move it in proportion to the phase error, so the area under the tail is fixed by C1 and the tail decays with R C1. The model shows the same tail (32 ps over the last 20 cycles at 250 ns). C1 went from 15.7 to 9.4 pF, which puts the zero at about fc/3.6 instead of fc/6. In the model with the earlier runs' parameters and C1 scaled, the least phase margin falls from 67.5 to 59.1 deg (ff), 68.1 to 64.8 deg (ss) and 71.5 to 65.6 deg (tt), and the bandwidth stays within 15.0 to 19.5 MHz. On transistors the ss run now reads 5.6 ps with a mean of -4.8 ps and settles in 136 ns, and ff reads 1.8 ps (loop bench, ``signoff sim``). C1's area falls by 40 %.

Model against transistors after a large phase step
   The model's bandwidth fitted to the acquisition at ss, N = 8 differed from the transistors' by 61 % (fitted pump scale 1.62), and its step response by 38.5 % (loop bench, ``signoff sim``, ss, 125 C, transistors against the model). That run starts with fdiv 1199 ps late, nearly half a reference period. The pump and filter had been found to agree with the model within 3 mV of vctrl there, and the regulator's fitted response, driven by the transistors' own vctrl, stays within about 8 mV of their vreg. Most of the gap was in the ring's gain. The intervals between fdiv edges in that run match the ring's band curve taken against vreg within 0.3 % at every cycle of the recovery, while the model's curve against vctrl gave 3.8 % too little frequency at 0.363 V and 9.6 instead of 13.6 GHz/V at the lock point.

   That curve was wrong because the bench read the high preset too early. After the 1 ns ramp to 0.41 V and 1 ns more, vreg at ss, 125 C was still rising with a time constant near 1.4 ns, so band 2 was read at 475 mV and 3.77 GHz, where the settled read gives 514 mV and 4.18 GHz. The same read gave the logic's trim a gain count of 78 instead of 99, so the transistors also ran at pump code 32 instead of 25, about 30 % more current than the logic would set after its own preset wait. The oscillator runs now hold each new level 8 ns before the usual settling time. The model bench's band runs had the same fault on the first bands read after each level change (at ss, band 0 at 0.33 V about 8 mV low and band 7 at 0.41 V about 20 mV low) and get the same wait.

   Before we found the read, we tried three changes to the model, each offline on that run's raw files:

   1. The regulator's falling slew in the plant. vreg fell no faster than the ring's current (``ring_amps`` of the band curves) over the regulator's 96 pF, because the transistors' vreg fell at 5 to 7 mV/ns from 19 to 27 ns while the linear fit fell faster. It gave 50.6 % at N = 8 (scale 1.52), and N = 16 went from 12.3 to 12.9 %. Not kept, because the slew acts only from about the fourth cycle on, when most of the phase is already recovered, and it made N = 16 worse.
   2. The ring's curve against vreg, with the regulator's map from vctrl following its nominal gain of 1.25 up to the top point's vreg, as if the regulator ran out of headroom there. It gave 5.0 % at N = 8 and 11.7 % at N = 16 (step errors 11.6 and 16.7 %). Not kept in that form, because the knee stood in for a regulator still rising during the read. The model bench reads band 2 at 514 mV at the same vctrl.
   3. The ring's curve against vreg with vreg interpolated linearly between the points, without the knee. On the early read it gave 78.5 % at N = 8, which pointed at the top point itself.

   We kept the settled read and the curve of the third attempt. The parameter sets now carry vreg at each band point (``band_vreg_v``), and the model's frequency against vctrl is the ring's curve against vreg, reached through vreg's linear interpolation between the points. A smooth curve straight through the vctrl points mixes the ring's bend with the bend of vreg's offset, and puts the wrong slope at the middle preset. With the settled read the ss run read 2.9 % at N = 8 and 5.7 % at N = 16, with step errors of 9.5 and 11.8 % (loop bench, ``signoff sim``, ss, 125 C). The curve straight through the vctrl points gave 5.6 and 8.4 % on the same run (offline).

   The settled read made tt, N = 16 worse, 7.0 % against 3.0 % before (loop bench, ``signoff sim``, tt). The transistors' run there is unchanged. The earlier read of the high preset in band 5 had vreg 6 mV above its settled level, and that happened to give the right gain near the lock point. Through that acquisition the ring follows its curve against vreg within 0.15 %, and one more curve point at the lock, taken from the run itself, brings the figure to 0.1 % (offline). Three presets 80 mV apart are too few for the ring's bend. The loop bench therefore also reads the chosen bands halfway between the presets, for the model only, which costs about 20 CPU-s a corner. With those points ss reads 4.9 % at N = 8 and 4.7 % at N = 16, with step errors of 10.2 and 10.5 % (loop bench, ``signoff sim``, ss, 125 C), and tt reads 2.5 % at N = 8 and 4.8 % at N = 16, with step errors of 15.7 and 8.1 % (loop bench, ``signoff sim``, tt). On those runs the curve straight through the vctrl points would give 6.0 and 7.5 % at ss and 3.1 and 4.5 % at tt (offline). At ff the loop bench reads 0.4 % at N = 8 and 3.0 % at N = 16, with step errors of 5.7 and 5.9 %, where it read 4.9 % before (loop bench, ``signoff sim``, ff).

Reference spur predicted from the pump's pulses
   The loop bench predicts the spur from the pump's current over one reference period in lock. up turns on at the reference edge and dn at fdiv's, and both turn off one reset width after the later edge, with the up and down currents that the bench reads at the chosen code, the PFD's reset width and the run's static offset. The current's fundamental goes through the filter's impedance at 400 MHz and the ring's gain at the lock to a sideband in dBc. ``spur_predicted_dbc`` leaves the offset's net charge to a constant leakage. ``spur_predicted_on_time_dbc`` instead cancels it by the other switch staying on longer at the end of the pulse, which is how the switches' unequal on-times settle (PFD notes). Recomputed offline from the CI run of 8c6a568 (loop bench, transistors), they give the figures below against the spur from the locked run's vctrl.

   .. list-table::
      :header-rows: 1

      * - Corner, ratio
        - Static offset
        - spur_predicted_dbc
        - spur_predicted_on_time_dbc
        - spur_dbc
      * - tt, N = 16
        - -3.55 ps
        - -55.1 dBc
        - -75.4 dBc
        - -94.9 dBc
      * - tt, N = 8
        - -1.79 ps
        - -66.5 dBc
        - -87.2 dBc
        - -100.1 dBc
      * - ss, N = 16
        - -4.75 ps
        - -54.7 dBc
        - -72.5 dBc
        - -61.2 dBc
      * - ss, N = 8
        - -5.75 ps
        - -59.3 dBc
        - -76.8 dBc
        - -78.8 dBc
      * - ff, N = 16
        - -1.83 ps
        - -57.8 dBc
        - -80.3 dBc
        - -91.4 dBc
      * - ff, N = 8
        - +3.95 ps
        - -56.2 dBc
        - -78.0 dBc
        - -85.5 dBc

   The first prediction lies 6 to 40 dB above every simulated figure, and the second 2 to 20 dB above, except at ss, N = 16, where it is 11 dB under. The pump's current mismatch alone would move fdiv by only 0.05 to 0.35 ps, so most of each offset is not charge that the pump has to make up, and the leakage reading is an upper bound. Folded over the last 20 cycles, vctrl at tt swings 82 uV within each period but holds only 0.5 uV at 400 MHz, so its charge cancels within the pulse better still than the second reading assumes. The loop bench at tt at commit 9231fd5 (``make lock``, transistors) prints -55.2 and -75.5 dBc against -88.1 dBc at N = 16 (static offset -3.51 ps), and -66.4 and -87.1 dBc against -98.4 dBc at N = 8 (-1.80 ps).

Ripple run reading the tail of its own start
   The ripple run started the core in lock from an operating point and enabled the pump 30 ns ahead of the ripple, so its reading window still held the tail of that start. In the design review's runs at ff (Design review, section Review of the built specification, P3) a fit of a tone plus a decaying step gave a steady TIE of 3.1 ps at clk_buf where the bench's reading gave 10.3 ps. At ss the step is smaller: read again with the fit below, the run's 5.60 ps becomes 5.34 ps, with a step of -3.9 ps decaying in 4.4 ns taken out. The run also cost a whole run of the core of its own. At ss its operating point, probe and run took 1, 25 and 288 CPU-s of the bench's 1593 (loop bench, ``signoff sim``, ss, transistors, fc5d465).

   The separate run is gone. The N = 16 acquisition now goes on after its 20-cycle lock window, with 20 mV peak to peak at 100 MHz on vdd from the acquisition's end (230 ns after release), a settle of 10 ns and a reading window of three ripple periods. Every lock figure, the model's comparison included, is read on the run cut at the acquisition's end, and at ss they equal those of fc5d465 to the last printed digit. clk_buf and clkout are read by cubic crossings at 50 steps a cycle. Their TIE is fitted with an offset, a slope, the tone and its harmonics up to 800 MHz and an exponential whose time constant is fitted too, and the peak to peak is taken with the offset, the slope and the exponential removed (``settling.tie_without_step``). The bench also prints the plain reading (``ripple_tie_with_step_pp_ps``) and the step it took out. The fit also changes the reading of a steady tone. A tone that is not even about the window's middle leaks into the slope of the line that the plain reading fits, so over three periods a tone of 5 ps in the worst phase read 5.80 ps without any step, and 5.00 ps with the fit (offline, 64 edges a period).

   The tone's start leaves its own step in the phase, about -4 ps at ss, decaying in about 4 ns. To check the settle, the run's N = 16 deck was run again with its stop time 110 ns later, which is the same deck up to the bench's stop time (1060 CPU-s), and read over three ripple periods after each settle (ss, transistors, 6f82a64):

   .. list-table::
      :header-rows: 1

      * - Settle after the tone's start
        - TIE at clk_buf
        - TIE at clkout
        - Plain reading at clk_buf
      * - 0 ns
        - 5.308 ps
        - 5.425 ps
        - 5.591 ps
      * - 5 ns
        - 4.967 ps
        - 5.066 ps
        - 5.482 ps
      * - 10 ns (the bench)
        - 4.625 ps
        - 4.858 ps
        - 4.869 ps
      * - 20 ns
        - 4.624 ps
        - 4.847 ps
        - 4.755 ps
      * - 110 ns
        - 4.603 ps
        - 4.819 ps
        - 4.723 ps

   The bench's own run at ss printed the same 4.625 ps (``loop_ripple``). At tt a run with a 20 ns settle read 3.846 ps, and the same run read over the window from 10 ns gives 3.845 ps (loop bench, ``signoff sim``, tt, da772b9). With the 10 ns settle the bench reads 3.845 ps at tt, 4.625 ps at ss and 2.479 ps at ff at clk_buf, and 4.469, 4.858 and 2.919 ps at clkout, where the separate run read 3.93, 5.60 and 4.70 ps at clk_buf in the CI run of a5a5082 (loop bench, ``signoff sim``, transistors, 6f82a64). The reading window now sits on the acquisition's own slow tail (next note), so at ss ``ripple_lock_error_ps`` reads 8.18 ps with a mean of -5.38 ps, against 4.78 and -1.58 ps in the separate run. The N = 16 run now simulates 40.5 ns more than the acquisition, where the ripple run simulated a probe of 8 ns and 68.2 ns of its own after an operating point. At the rate of the N = 16 run at ss (797 CPU-s for 280 ns) the added length costs about 115 CPU-s, against 314 CPU-s for the operating point, probe and run of fc5d465 at ss. The bench took 1354, 1222 and 1419 CPU-s at tt, ss and ff, and 1593 CPU-s at ss before. These were measured with other work on the machine, which moved the CPU time of the unchanged N = 8 run between 357 and 420 CPU-s at ss, so only the run-by-run split is a fair comparison. The separate run no longer follows the acquisition, so the bench's wall time also falls by that run's.

Static error read on a drifting tail
   At ss the last 20 cycles of the N = 16 acquisition still move by -0.16 ps a cycle, from -1.70 to -5.01 ps, so their mean of -3.71 ps is not where the loop settles (loop bench, ``signoff sim``, ss, transistors, fc5d465). The bench now fits the last 24 cycles with a final value, an exponential whose time constant is fitted too and a term that alternates from cycle to cycle (``settling.settled_error``), and ``static_error_ps``, which the stretch row reads, is that final value. At ss it gives -6.82 ps with a time constant of 48 ns and 0.012 ps rms left over. Over the last 40 cycles one exponential does not fit (0.35 ps rms), because the tail there still holds a faster part from the error's swing through zero. The fitted value still moves with the window (-7.26 ps over 16 cycles, -6.21 ps over 32), and two exponentials over 24 to 32 cycles give -7.7 to -8.1 ps, so the bench's figure is if anything small. The settle check's run above goes on from the same acquisition with the ripple on, and its mean over each ripple period reaches -6.57 ps 150 ns after the acquisition's end, still falling by 0.02 ps a period. At N = 8 the tail moves the other way, by 0.04 ps a cycle, and the fit gives -5.20 ps against a mean of -6.05 ps. At tt both tails are flat within 0.006 ps a cycle, and the fit gives -3.63 and -1.80 ps against means of -3.56 and -1.83 ps. At ff, N = 16 the tail is flat to 0.0001 ps a cycle and both read -1.82 ps. At ff, N = 8 the limit cycle of the next note wanders in size, so one exponential took out almost nothing (0.261 against 0.270 ps rms) and, with its time constant pinned at 120 ns, extrapolated to +4.35 ps against a mean of +3.87 ps (loop bench, ``signoff sim``, ff, transistors, 6f82a64). The exponential is now kept only where it leaves less than half the rms of a flat tail, and otherwise the tail reads its mean (time constant printed as 0). With that, ff, N = 8 reads +3.87 ps and every other figure of the run stays as it was (loop bench, ``signoff sim``, ff, transistors, 24e86b1). At tt and ss the exponential leaves 17 to 100 times less rms than a flat tail. We have not found which slow path sets the tail at ss. Over the last 40 ns vctrl moves by only 11 uV.

   The bench prints the last window's drift (``lock_drift_ps_per_cycle``, ``n8_lock_drift_ps_per_cycle``), the fit's time constant and what it leaves, and the plain mean under ``static_error_last20_ps``. The lock rows still read the last 20 cycles.

Sideband at half the reference
   The reference spur's row reads vctrl at 400 MHz only, and at ff, N = 8 the design review found a limit cycle at 200 MHz that it cannot see (-44.1 dBc from clkout's edges). The bench now reads the sideband at 200 MHz from clkout's rising edges over the last 20 reference cycles of each acquisition (``half_ref_spur_dbc``, ``n8_half_ref_spur_dbc``, exactly 320 and 160 periods of clkout), and two rows of the project's own hold it at -60 dBc. The edges carry the phase alone, and a small phase modulation puts equal sidebands on either side of the carrier, so one figure stands for both. At tt it reads -103.9 dBc at N = 16 and -111.1 dBc at N = 8, at ss -85.0 and -104.7 dBc, and at ff -123.9 and -44.7 dBc (loop bench, ``signoff sim``, transistors, 6f82a64). ff, N = 8 missed the row by 15 dB. That is the limit cycle of the next note, which the simulation's step made.

Half-reference cycle at ff, N = 8 from the time step
   In the acquisition at ff, N = 8 (band 0, code 15, locked at 317.6 mV) the loop settled into a cycle of two reference periods. The phase error read 3.4 and 4.4 ps on alternate edges, vctrl carried 54.7 uV at 200 MHz against 3.6 uV at 400 MHz, and clkout's rising edges carried -44.2 dBc at 200 MHz over the last 20 cycles (loop bench, ``signoff sim``, ff, fc5d465, transistors). The circuit does not cause it. The N = 8 runs take 50 steps of a 3.2 GHz cycle, 6.25 ps, so the lock pulses of 28 to 34 ps get five to seven time points, and in lock the grid fell on the pulse at two placements that took turns from one cycle to the next. The charge that each pulse left on the filter (C1 and C2, read from vctrl and the C1 node a period apart) then alternated between +34 and -36 aC. The pump's 10.5 uA over the 0.9 ps between the two phase errors accounts for only 9.5 aC of that, and with the opposite sign, because the cycle with the larger phase error delivered less charge. The same deck with a step of 3.125 ps, which the N = 16 runs already use, settles smoothly and reads -107.9 dBc at 200 MHz, and with 1.5625 ps it reads -103.0 dBc.

   The design review named the pump's servo, the dividers at divide by 4 and the PFD's reset as candidates. Each run below is a copy of the bench's deck with more nodes saved, at 6.25 ps unless it says otherwise, read over the same last 20 cycles. The sideband comes from clkout's rising edges through ``spur_from_edges``.

   .. list-table::
      :header-rows: 1

      * - Copy of the ff, N = 8 deck
        - Phase error on alternate edges
        - Sideband at 200 MHz
        - CPU
      * - As the bench runs it
        - 3.42 and 4.32 ps
        - -44.2 dBc
        - 591 s
      * - Servo's hold switches and their dummies kept open from 150 ns
        - 4.00 and 4.18 ps
        - -58.2 dBc
        - 578 s
      * - Ideal follower of vctrl in place of the off-branch buffer's output
        - 3.41 and 4.31 ps
        - -44.4 dBc
        - 544 s
      * - Off-branch buffer's input fed from an ideal copy of vctrl
        - 4.25 and 3.44 ps
        - -45.0 dBc
        - 539 s
      * - Breakpoints every 10 ps through each pulse
        - 3.41 and 3.42 ps
        - -79.5 dBc (-48.8 dBc at 400 MHz)
        - 462 s
      * - Step of 3.125 ps
        - 3.06 and 3.07 ps
        - -107.9 dBc
        - 768 s
      * - Step of 1.5625 ps
        - 3.42 and 3.43 ps
        - -103.0 dBc
        - 1243 s

   The servo takes no part. Its gate moved by 1 uV between alternate cycles, where the damping node on C64 moved by 0.19 mV and vctrl by 0.04 mV. With the pump, PFD and bias cell alone at ff, code 15, vctrl held at 317.6 mV and lock-like pulses 3.9 ps apart, the gate's error after its power-up slew fell from 1.65 to 0.17 to 0.02 mV on successive reference edges, so the servo's loop sampled at the reference has a gain of +0.1 a period at this bias. A cycle of two periods would need -1. Keeping the servo's switches open reduces the cycle only because the off branch then drifts away from vctrl and changes the pulses' charge sharing. The off-branch buffer rings at about 8 GHz for 1 ns after each pulse, but an ideal follower in its place leaves the cycle as it was. The dividers and the PFD were not tried on their own, because halving the step ends the cycle with both of them unchanged.

   Breakpoints through each pulse give the pulses fine steps for less CPU time, and the phase error settles where it does at 1.5625 ps, but the ring then runs on an uneven grid that repeats every reference period. Its edges then carry a false sideband of -48.8 dBc at 400 MHz (-49.5 dBc with crossings from a cubic), so that was dropped. A step of 3.125 ps at N = 8, the step of N = 16, makes the N = 8 acquisition cost 30 to 65 % more CPU time, about 4 CPU-minutes a corner (table below; the machine was shared, so the figures vary by some 15 %). The locked phase error at ff, N = 8 then reads 3.14 ps worst over the last 20 cycles instead of 4.42 ps, still drifting by 0.23 ps over the window (3.48 ps at 1.5625 ps). At tt and ss, N = 8 shows no cycle at either step, and the finer step moves the phase error by 0.5 to 0.7 ps.

   Two cheaper steps and a tighter truncation control were then tried on the same ff deck (fc5d465's netlists, run alone with ngspice, the CPU time shared with other runs). At 5 ps the 200 MHz sideband reads -102.4 dBc, 400 MHz -88.0 dBc, the worst phase error 3.55 ps and the alternate edges 3.23 and 3.27 ps, for 496 CPU-s. At 4.17 ps it reads -87.6 dBc (527 CPU-s). The bench's 6.25 ps with ``trtol=1`` still cycles, at -68.5 dBc at 200 MHz and -63.5 dBc at 400 MHz (569 CPU-s), so the truncation control alone does not put points on the pulses. The loop bench now takes the finer of 50 steps a cycle and 5 ps (``PULSE_STEP``), which leaves N = 16 at 3.125 ps and puts N = 8 at 5 ps. In the clean-clone CI run of 41c1dde the N = 8 sideband reads -115.5, -100.0 and -88.2 dBc at tt, ss and ff, and the N = 8 lock error 2.16, 6.94 and 3.47 ps. The model now matches the N = 8 acquisition less well at tt: its bandwidth error reads 5.0 % (3.2 % before, the row allows 25 %) and its step error 21.0 %, over the 20 % of the stretch row, against 15.7 % at 6.25 ps. We have not looked into why the finer step moves the transistors' response away from the model there.

   .. list-table::
      :header-rows: 1

      * - N = 8
        - Step
        - Worst phase error, last 20 cycles
        - 200 MHz at clkout
        - 400 MHz at clkout
        - CPU of the N = 8 run
      * - tt
        - 6.25 ps
        - 1.87 ps
        - -131.9 dBc
        - -110.7 dBc
        - 421 s
      * - tt
        - 3.125 ps
        - 2.37 ps
        - -124.9 dBc
        - -102.9 dBc
        - 648 s
      * - ss
        - 6.25 ps
        - 6.52 ps
        - -109.6 dBc
        - -87.9 dBc
        - 379 s
      * - ss
        - 3.125 ps
        - 7.24 ps
        - -103.2 dBc
        - -87.3 dBc
        - 627 s
      * - ff
        - 6.25 ps
        - 4.42 ps
        - -44.2 dBc
        - -67.2 dBc
        - 591 s
      * - ff
        - 3.125 ps
        - 3.14 ps
        - -107.9 dBc
        - -89.5 dBc
        - 768 s

   The 6.25 ps rows at tt and ss are the loop bench's own runs (``signoff sim``, fc5d465, transistors). The 3.125 ps rows rerun those decks with only the step changed, and the ff rows are the copies with more nodes saved. Every sideband is read from clkout's rising edges over the last 20 reference cycles with ``spur_from_edges``. At ss the tail is still moving by 0.05 ps a cycle at the end of the window at both steps (design review, P5).

Acquisition cut to the model's settle time at ff, N = 8
   The acquisitions now take the model's slowest settle to 10 ps over 64 start phases, stretched by 25 %, plus the 24 cycles that the static error reads. The first version of that rule cut every run that way. At ff, N = 8 (band 0, code 15) it gave 212.5 ns, and the run settled to 10 ps in 123.8 ns against the model's 113.8 ns from the same start, well inside the rule. The static error did not. It dipped to 2.02 ps about 20 ns after the settle and then rose to 3.47 ps with a time constant of about 27 ns, near R C1 at ff (22.9 ns). The last 24 cycles of the 212.5 ns run lay on that rise, so the fit ran to its longest time constant (120 ns) and read 5.71 ps, with a drift of 0.062 ps a cycle (loop bench, ``signoff sim``, ff, schematic, 403d877). The same deck run again to 230 ns reads 3.67 ps with a time constant of 26.6 ns, a drift of 0.035 ps a cycle, a lock error of 3.47 ps and -88.2 dBc at half the reference, which are the figures of the CI run of 41c1dde. Band 0 starts 32 % fast at ff, so the pull-in moves vctrl from 367.5 to 317.1 mV, and the model, which holds the pump's currents at their value at the middle preset, settles to 1 ps by 141 ns there. A band that starts more than 10 % off its target now keeps the 230 ns acquisition, and a cut run whose tail fit ends at its longest time constant fails. The runs that were cut and read well started -4.8 % and +0.06 % off at tt and -5.2 % at ff, N = 16.

Hold released at 4.75 ns
   The acquisitions hold at the middle preset for 9.75 ns before release. In the tt and ff runs of the loop bench (``signoff sim``, schematic, tt at dc75c0c and ff at 403d877) and the ss run below, the ring toggles from 0.3 to 0.7 ns and fdiv runs at its steady period from 2.8 to 4.6 ns, and vctrl is back within 0.6 mV of its 9.75 ns level by 4.75 ns, so we tried releasing there. The ring had started at every corner, but the earlier release moved the phase at release. At ss, N = 8 the first phase error read +1111 ps, near half a reference period, and the model's bandwidth fit to that step needed a pump scale of 1.21, so ``model_agreement`` read 20.5 % against 5.5 % in the CI run of 41c1dde (row limit 25 %), and ``model_agreement_step`` 17.2 % against 11.3 % (loop bench, ``signoff sim``, ss, schematic, a35fd0f). The cut saved about 5 ns of each run's 240 to 280 ns, so we kept the release at 9.75 ns. The check that clkout runs within 5 % of the band's frequency over the last eight periods before release stays.

Acquisitions held at a 230 ns ceiling
   The length rule above stopped at 230 ns, and at that ceiling the bench skipped its own settle and drift checks. At ss the model's worst phase needs 186.3 ns at N = 16 and 166.2 ns at N = 8, so the rule asks for 295 and 270 ns, and the four start phases that the design review ran at 230 ns still drifted by 0.05 to 0.27 ps a cycle. The ceiling is gone. Each acquisition now takes the model's worst-phase settle at its own corner, band and code, stretched by 25 %, plus the 24 cycles, in whole reference periods. A worst phase that has not settled within the modelled 92 cycles is modelled again over twice as many, up to 736. The settle check (24 settled cycles after the last error outside 10 ps) and the drift check (the tail fit's time constant under its bound) apply at every length. A band that starts more than 10 % off its target gets at least 230 ns, the length that read well at ff, N = 8 in the note above, where the rule alone gives 212.5 ns.

   The loop bench (``signoff sim``, schematic, ss at 74bffea, tt and ff at 0554ebe, which changes only tests and the model bench) read the following. Every lock, agreement, spur and ripple row is met, and the static error stays over its stretch limit at ss.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - Acquisition, N = 16 and N = 8
        - 220 and 207.5 ns
        - 295 and 270 ns
        - 200 and 230 ns
      * - Model's worst-phase settle
        - 126.3 and 116.2 ns
        - 186.3 and 166.2 ns
        - 111.2 and 121.2 ns
      * - Settled to 10 ps
        - 108.8 and 68.8 ns
        - 146.3 and 133.8 ns
        - 71.3 and 126.3 ns
      * - Lock error, N = 16 and N = 8
        - 2.81 and 1.76 ps
        - 5.29 and 5.18 ps
        - 1.32 and 4.38 ps
      * - Static error, N = 16 and N = 8
        - 2.81 and 1.62 ps
        - 5.68 and 4.67 ps
        - 1.28 and 4.36 ps
      * - Tail time constant, N = 16 and N = 8
        - 16.3 and 30.6 ns
        - 40.9 and 40.5 ns
        - 6.6 and 10.5 ns
      * - Model bandwidth and step errors
        - 1.54 % and 17.2 %
        - 4.16 % and 9.50 %
        - 0.67 % and 5.48 %
      * - Ripple TIE at clk_buf
        - 3.73 ps
        - 4.47 ps
        - 2.48 ps
      * - Half the reference, N = 16 and N = 8
        - -105.6 and -113.1 dBc
        - -98.8 and -105.8 dBc
        - -93.2 and -82.7 dBc
      * - CPU of the N = 16 and N = 8 acquisitions
        - 749 and 382 s
        - 905 and 509 s
        - 726 and 467 s
      * - CPU of the bench
        - 1215 s
        - 1490 s
        - 1282 s

   Only ss runs longer than before (345.25 and 279.75 ns simulated in place of 280.25 and 239.75 ns), about 4 CPU-minutes more. At ss the lock error at N = 16 reads 5.29 ps where the CI run of 719bc6c read 3.86 ps at 230 ns, because the phase error was still on its way to the static offset of about 5.7 ps there.

Lock rows from the model's worst start phase at ss
   The acquisitions start from whatever phase the power-up leaves, and the length rule is sized for the model's worst. To see whether the rows depend on the start, the loop bench was run at ss with ``--start-phase worst`` (``GYREL_LOOP_START_PHASE=worst`` under ``signoff sim``, since signoff passes no arguments to a bench). It first runs each deck with hold asserted to find fdiv's edges, then places the reference's first edge after release so that fdiv falls at the model's worst phase. At ss that is fdiv half a period early at both ratios, where the model settles in 186.3 and 166.2 ns.

   The first such run put fdiv's edge 12 ps before cp_en rose, so the PFD never saw it, and the loop started from the next edge, fdiv 1.2 ns late. It settled in 46 ns against the model's 191 ns from -1262 ps, and the model's bandwidth fit read 181 and 190 % (loop bench, ``signoff sim``, ss, schematic, 74bffea). The model settles alike from -1250 to -1150 ps at N = 16 and within 2.5 ns of it at N = 8, so the option now keeps fdiv at least 100 ps after release (``START_GUARD_PS``), and the run starts from -1150 ps.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Power-up phase
        - Model's worst phase
      * - First phase error, N = 16 and N = 8
        - -443 and +1201 ps
        - -1162 and -1162 ps
      * - Settled to 10 ps (model from the same start)
        - 146.3 (176.2) and 133.8 (138.8) ns
        - 161.3 (188.8) and 151.3 (171.2) ns
      * - ``lock_error_ps``, ``n8_lock_error_ps``
        - 5.29 and 5.18 ps
        - 5.14 and 3.91 ps
      * - ``static_error_ps``, ``n8_static_error_ps``
        - 5.68 and 4.67 ps
        - 5.82 and 4.80 ps
      * - Mean of the last 20 cycles, N = 16 and N = 8
        - -4.96 and -4.97 ps
        - -4.66 and -3.33 ps
      * - Drift, N = 16 and N = 8
        - -0.043 and 0.018 ps a cycle
        - -0.061 and -0.071 ps a cycle
      * - Model bandwidth and step errors
        - 4.16 % and 9.50 %
        - 4.01 % and 16.03 %
      * - Ripple TIE, half-reference sidebands
        - 4.47 ps, -98.8 and -105.8 dBc
        - 4.48 ps, -96.3 and -99.4 dBc

   The fitted static errors agree within 0.15 ps and the lock error at N = 16 within 0.15 ps (loop bench, ``signoff sim``, ss, schematic, the power-up phase at 74bffea and the worst phase at 6e56e3f). The lock error at N = 8 does not. From the worst phase the last 20 cycles still lie on the tail as it rises towards -4.80 ps (time constant 51 ns), so their worst reads 3.91 ps, where from the power-up phase they come down towards -4.67 ps from beyond it and read 5.18 ps. Both are far inside the 10 ps row, and the power-up phase reads the higher. The worst-phase runs cost 1340 CPU-s with 67 CPU-s for the held runs, against 1490 CPU-s for the power-up phase.

Slow tail with a small pull-in
   The clean-clone CI run of a7f2204 stopped the loop bench at ff: "the static error's last 24 cycles still drift, so the length rule cut the acquisition too short". From the lower middle preset ff, N = 16 picks band 5, which starts 3.2 % under its target, and the model's worst settle of 78.8 ns gave a run of 160 ns. On transistors the error settled to 10 ps in 86 ns, dipped to 1.72 ps and then rose to 2.54 ps by the end, still by 0.01 ps a cycle, and the exponential fitted to the last 24 cycles had its time constant at the 120 ns bound (our own reading of the run's raw file). This is the slow tail near R C1 that the 230 ns floor for a pull-in over 10 % was made for, so it appears with a small pull-in too. Every acquisition now takes at least 230 ns, which changes only ff, N = 16 and the tt runs (225 and 220 ns). The loop bench at ff then read a lock error of 2.62 ps (static error 2.62 ps with a time constant of 15.2 ns), 4.29 ps at N = 8, a spur of -88.8 dBc and 3.34 ps of ripple TIE, every row met (``signoff sim`` at a263b3f, transistors).

Slow swing in the tail from the predicted preset
   From the ladder's preset the loop bench at tt stopped on "the static error's last 24 cycles still drift" at N = 16 (``signoff sim`` at 40776b0, schematic), and so did ff, 0.665 V, 125 C at N = 16 and ff with passives at 1.2, -40 C at N = 8 in ``make crossings``, and the hot run from a cold calibration. The acquisitions were at the 230 ns floor there. At tt the error settled to 10 ps about 105 ns after release and then moved by only 0.1 ps: it came down to 2.23 ps 170 ns after release and on to 2.12 ps at the end, and the exponential fitted to the last 24 cycles had its time constant at the 120 ns bound. We ran the bench's deck again by hand to 330 ns without the ripple, with vpre, vzero, the pump's up gate and both bias lines saved. The tail turned at 2.115 ps just after 230 ns and settled at 2.13 ps, and the fit, run at every reference edge, read the bound only for runs that ended 221 to 234 or 276 to 284 ns after release, and 2.00 to 2.18 ps everywhere else from 154 ns. Over the tail vctrl, vpre and vreg moved by under 8 uV and the up gate by 5 uV, so the swing is the loop's own response at the microvolt level, which the fit at the floor happened to meet on a turn. The floor was not raised for every run, which would add about 16 CPU-minutes to CI. Instead a run whose settle or tail check fails is run again one tail (24 cycles) longer, at most twice, and the bench prints the kept length (``acquire_kept_ns``) and the number of extensions. At tt that is one more N = 16 run of 290 ns, about 20 CPU-minutes.

   In ``make crossings`` at 2917f4e the longer run answered both crossings: N = 16 at ff, 0.665 V, 125 C was kept at 290 ns and N = 8 at ff with passives at 1.2 at 325 ns, each after one extension, and every binding row was met (transistors). The hot run from a cold calibration (``make hot-from-cold``, started at bfabc98, the benches unchanged up to 8f3d1df, which its file names) still stopped at N = 16 after both extensions, 416 ns after release. There the preset picked cold leaves 5.83 GHz at 125 C, 8.9 % under 6.4 GHz, and the model's worst settle is 189 ns. Read by hand from the kept deck's reference and fdiv edges, the error settled inside 10 ps 170 ns after release, swung through -0.75 ps at 240 ns and +0.41 ps at 310 ns, and then lay between 0.27 and 0.30 ps to the end. The fit's time constant sat at its 120 ns bound with 0.05 ps left to go. N = 8 from the same calibration ended at 315 ns on 0.94 ps, its fit reading 1.2 ps with 0.18 ps left. So the loop holds lock hot from a cold calibration, with a static error far under the stretch row's 3 ps, but the bench judged neither ratio, and the reference spur there is not read. Judging a tail by what it has left to move, not by the fit's bound, would answer it. That changes a gate of the loop bench, so it was not done in this round, and the run stays in ``signoff/pending`` (hot-from-cold).

Acquisition preset
   From the middle preset the loop has to pull in by whatever the band search leaves, up to 17.4 % at ss, N = 16 in band 7, and the slowest of those starts sets the acquisition. With the bias cell's ladder the logic releases from a code that it predicts from the two gain counts, so we ran the model's worst settle over 64 start phases from both starts at every corner, ratio N = 8 to 16, both temperature ends and both ends of the passives (``make settle-table``, model only, from the clean-clone CI run of 1267ffd at 86b487b). The release offsets from the target are below, with the worst settle and the acquisition length that the loop bench's rule gives.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Offset from the middle preset
        - Offset from the predicted preset
        - Worst settle from the middle preset
        - Worst settle from the predicted preset
      * - tt
        - -3.3 to +7.9 %
        - -0.6 to +1.4 %
        - 208.8 ns (N = 12, 125 C, passives 1.2), run 322.5 ns
        - 168.8 ns (N = 16, -40 C, passives 1.2), run 272.5 ns
      * - ss
        - -17.4 to +7.1 %
        - -1.8 to +2.8 %
        - 231.2 ns (N = 16, 125 C, passives 1.2), run 350 ns
        - 186.3 ns (N = 16, 125 C, passives 1.2), run 295 ns
      * - ff
        - -5.6 to +11.2 %
        - -0.4 to +2.8 %
        - 213.8 ns (N = 8, -40 C, passives 1.2), run 327.5 ns
        - 173.8 ns (N = 8, 125 C, passives 1.2), run 277.5 ns

   The worst cases are ss, N = 16 and ff, N = 8 with the passives at 1.2. At ss, N = 16 band 7 starts 17.4 % slow from the middle preset at 125 C and 13.5 % slow at -40 C, and the predicted codes 33 and 27 leave +2.8 and +0.1 %. The worst settle falls from 231.2 to 186.3 ns at 125 C and from 223.8 to 161.2 ns at -40 C. At ff, N = 8 band 0 starts 11.2 % fast at -40 C and 5.2 % slow at 125 C, and the codes 17 and 26 leave +0.3 and +2.3 %. There the worst settle falls from 213.8 to 143.8 ns at -40 C and from 183.8 to 173.8 ns at 125 C.

   Most of the settle that remains is the phase at release, not the pull-in. From the lock voltage itself, ff, N = 8 with the passives at 1.2 still needs 138.8 ns at -40 C and 148.8 ns at 125 C, since a start phase near half a reference period must be recovered through the filter's zero, whose time constant R C1 is 44 % longer than nominal with both at 1.2. With the passives at 0.8 the worst settle from the predicted preset is 128.8 ns at tt, 141.2 ns at ss and 83.8 ns at ff, and only ss at -40 C gets more than the 230 ns floor (237.5 ns). The passives at 1.2 set the longer runs, up to 295 ns, so the floor and the 25 % margin stay as they are.

   The model's inputs are mixed. The band curves and vreg are the vco bench's tuning CSVs at each temperature end, and the filter is the netlist's R, C1 and C2 at the passives' scale. The pump, the regulator's response, the preset's time constant and the PFD's reset are the loop and loop_gain benches' reads at the corner's own temperature and passives, with the pump extended along the line through its measured codes. A band that neither bench read takes the regulator of the nearest one that they did. These figures must be read again on transistors once the bias cell's ladder is in.

Loop gain bench
---------------

Trim codes one step above the model bench's at tt (open)
   The loop gain bench reads a bandwidth of 16.21 to 17.44 MHz and a least margin of 65.65 deg at tt, where the model bench reads 16.01 to 16.89 MHz and 65.7 deg (loop gain bench at ab59e49 and model bench at 7b6ff95, ``signoff sim``, tt, schematic). Both run the same sampled loop over the same bands, but the loop gain bench takes its gain counts from the loop bench's characterisation. It reads every band at the middle preset, then the picked bands and their neighbours at the low preset and, after one ramp, at the high preset, while the model bench reads every band at five levels in 80 mV steps. Its low-preset reads come out 0.1 to 0.8 % above the model bench's and its high-preset reads 0.2 to 0.7 % below, so the gain counts are one to three lower (120 against 121 at N = 8, 150 against 152 in band 2, 240 against 243 in band 6). The code is then one step higher (21 against 20) at N = 8, in band 2 at N = 10 and in band 6 at N = 16. A step is 5 % of the pump current and moves the crossover by about as much, which is why the highest bandwidth reads 17.44 against 16.48 MHz in band 6. The trim run's first point, band 0 at the low preset, is read 3 ns after the start while vreg still falls from its start-up overshoot (339.9 to 338.8 mV over the read, against 337.9 mV in the model bench's read), and the high-preset reads fall by 3.5 mV from band 0 to band 6 as the band is stepped up. The logic counts after a 32-cycle wait, so neither bench reads as settled as the logic does. The loop bench runs its acquisitions with these codes, so the two benches keep one characterisation, and a longer first read would move both.

Loop gain across temperature
----------------------------

Bandwidth after a trim at the other temperature end
   The logic counts the ring's gain once, at the temperature where the tile calibrates, sets the pump code from it and then holds band and code while locked. It trims again only after a second loss, a reset or a ratio write. At the lock point the ring's gain is 1.6 to 2.0 times as high at -40 C as at 125 C in the picked bands and their neighbours (N = 16: 40.1 against 22.3 GHz/V in band 6 at tt, 42.0 against 23.5 in band 7 at ss, 37.0 against 19.7 in band 5 at ff), and the pump reference V/R has no temperature term, so the crossover moves by that ratio once the die leaves the calibration temperature. loop_gain judged the bandwidth only with the band and code that the search picks at the temperature it runs at, and the logic bench's drift cases check lock, not bandwidth, so CI did not see it.

   The bench loop_gain_ends now runs loop_gain's characterisation at both ends of each corner and reads each end's picks at the other end. Calibrated at -40 C and run at 125 C the loop crosses over at 9.8 to 10.8 MHz at tt, 8.9 to 10.3 at ss and 10.2 to 11.6 at ff. Calibrated at 125 C and run at -40 C it crosses at 28.7 to 30.7, 26.2 to 28.3 and 31.3 to 33.1 MHz. At ff, 125 C after a cold calibration the crossover comes down towards the filter's zero and the least margin is 51.7 deg. Calibrated and run at the same end it stays within 15.7 to 19.4 MHz with at least 60.8 deg at every corner (loop_gain_ends at 0817619, ``signoff sim``, model from transistor block runs).

   We tried three cures in the sampled model on the parameter sets that this run wrote at both ends of each corner, with the picks it printed, before building any of them:

   #. The trim constant alone. Over both directions the crossover spreads 3.1 to 3.2 times at each corner, against the 1.67 that 12 to 20 MHz allow, so no constant serves.
   #. A PTAT pump reference, with the pump current scaled by T / 398 K and the trim unchanged. The calibration divides out the ring's gain at the calibration temperature but not the reference's own change, so the bandwidth after trim now follows the calibration temperature. With the trim constant re-centred (372) the loop reads 10.7 to 23.6 MHz, and a calibration at -40 C at ss gives 10.9 MHz with no drift at all. Any temperature term that the gain measurement cannot see shows up at the calibration temperature in the same way.
   #. The same PTAT current also setting the span of the gain measurement, as a second preset at the low preset plus the PTAT current through a resistor. The count difference then measures the ring's gain times a span that follows the reference, so the code divides the reference's change out at the calibration temperature, and the change after calibration cancels the ring's. The resistor and the reference's spread cancel as they do now. With the span equal to the present 0.16 V at 125 C and K = 291 the model holds 13.8 to 19.2 MHz with at least 57.8 deg at every corner, ratio and direction, and with a reference following T to the power 1.2 (K = 300) 13.5 to 18.6 MHz.

   The third is the design to build. It needs a PTAT core in the bias cell for the pump reference and the span preset, and a third gain count in the logic. The acquisition preset is predicted from counts at two presets whose voltages the logic knows, and the span preset would no longer be one, so the prediction would take the low preset and a ladder code near 0.43 V (code 51 lies at 61.5 % of vdd, against the high preset's 61.4 %), which adds 192 cycles (480 ns) to a cold start of 2.08 us. The benches' reads at the presets, the model's parameters, the logic bench's plant and every corner and crossing would follow.

   As a fourth attempt we built the bias cell's part on transistors, in block decks of the bias cell with the loop filter and a copy of the pump's input device, at tt, ss and ff and at -40, 25 and 125 C. The decks were made from the cell's netlist at 348559a and run by hand in ngspice, and they are not in the repository. The core is a delta-VGS cell (nfets of 1 and 8 fins at l = 60 nm, 34.9 kOhm at the larger one's source, a pfet mirror of 5 fins) with a copy of the cell's amplifier holding the two nfets' drains equal, which removes the supply term, 0.4 pF on the mirror's gate and a start-up kick. It feeds ibias_cp alone. A mirror of 155 fins injects its current into vpre through a copy of the low divider with four times the resistance (about 1.44 kOhm), selected by presel 2, so the high preset becomes the low preset plus a PTAT span. The low divider itself has a Thevenin resistance of about 350 Ohm, which would have needed 460 uA. Nominally the cell does what the model asked:

   * ibias_cp follows 5 uA T / 398 K within 1 % at tt, and its ratio between -40 and 125 C is 0.588, 0.589 and 0.585 at tt, ss and ff against 0.586 for T. Its level follows 1 / res_scale as the V/R reference's does.
   * The span is 0.095 V at -40 C and 0.160 V at 125 C at tt, within 1 % of 0.16 V T / 398 K, and 2.7 to 4.4 % higher at ss. The ratio of pump reference to span moves by at most 0.9 % between the ends.
   * Over 0.665 to 0.735 V at tt, 25 C ibias_cp moves by -1.2 %/V, against +152 %/V for the V/R reference. It starts within 15 ns of en at every corner and end.
   * With these figures in place of the ideal law, the sampled model on the parameter sets and picks of loop_gain_ends at 0817619 holds 13.9 to 17.3 MHz at tt, 13.5 to 17.5 at ss and 14.0 to 19.1 at ff at K = 290, with at least 57.9 deg, at every ratio and in both directions.

   The attempt fails on mismatch. With a random threshold offset on the core's six devices (an assumed sigma of 18 mV / sqrt(nfin) at l = 60 nm and 24 mV / sqrt(nfin) at 40 and 20 nm, since the kit has no mismatch models, 20 fixed seeds at tt), the current's ratio between -40 and 125 C spreads to 0.50 to 1.15 with a sigma of 0.16. Five of the 20 seeds leave the core's amplifier out of regulation or the start-up partly on, and the other 15 still give a sigma of 0.075. The pump_offsets bench assumes 5 mV on every device. Single offsets of 5 mV move the ratio by 0.07 (the mirror's output device), 0.035 (its input), 0.023 (each nfet) and 0.036 (the pump reference's own mirror), about 0.09 in root sum square by estimate. The span follows the same current, so the ratio of reference to span stays within 0.95 to 1.02 and the trim at the calibration temperature holds. After calibration, though, the reference's own change between the ends is what cancels the ring's, and that change spreads as far as the ratio does. The delta-VGS is only about 55 mV at 25 C, and the temperature law is set by the current density chosen for the small nfet, so a few millivolts of offset in the nfet pair or the pfet mirror are a large share of it, and they do not scale with temperature. A longer injecting mirror (l = 120 nm) and two cascodes were tried for the span's 3 % at ss and did not improve the ratio. The cell was not put into the product.

   The fifth attempt is a second core for the same cell, in the same kind of block decks (run by hand, not in the repository). It drops the amplifier and runs both nfets in weak inversion, so that the law comes from the thermal voltage and not from a balance against the resistor. The nfets are rvt at l = 240 nm with 48 and 768 fins and twice the current in the small one (a ratio of 32), with 52.2 kOhm at the larger one's source, so the delta-VGS is 76 mV at -40 C and 130 mV at 125 C. The pfets are lvt at l = 120 nm (64 fins for the diode, 128 for its copy and for the pump reference's output) with source resistors that drop 0.1 V at 125 C, which shrinks the share of a threshold offset, and a 20 kOhm drain resistor matches the output's drain voltage to the diode's. The start-up compares a copy of the small nfet against 1 MOhm and drives its kick through two inverters, so it switches fully off once the core runs. The span comes from a separate chain that runs only at presel 2. Its results:

   * Between -40 and 125 C the pump reference changes by 0.582 to 0.583 at tt, ss and ff (0.586 for T), and the span by 0.568 to 0.570. It reaches 2 % of its level within 17 to 23 ns of en, and its supply term is +19 %/V at tt, 25 C.
   * Under the same mismatch (offsets on all 21 devices of the core, the start-up and both mirrors, seeds 1 to 20) every seed holds regulation at tt, ss and ff. The reference's ratio between the ends has a sigma of 0.012 to 0.013 (0.560 to 0.611), the span's 0.021 to 0.023.
   * With its nominal figures the sampled model on the same parameter sets and picks holds 13.6 to 18.3 MHz at K = 280 and at least 57.4 deg, at every corner, ratio and direction. With both ratios moved by three sigma together (the reference's by 6.3 % and the span's by 11 %, in all four combinations of sign) it holds 12.1 to 19.3 MHz and 55.8 deg.

   So the bias cell's part of the design works in block decks with mismatch. A core of about 2.5 times the fins brings the sigma to 0.008 but starts in 36 to 42 ns. The span's 3 % shortfall against the reference comes mostly from the offset slope of the copy divider, and the core's lengths of 240 and 480 nm lie far from the 20 nm of the cell's logic devices, so they want a check against the kit's own length range before layout.

   The sixth attempt builds the fifth into the product, and it holds. The PTAT core and the span chain are a leaf cell of their own, ``gyrel_ptat`` (``spice/gyrel_ptat.spice``), beside the bias cell in the core. The core has twice the fifth attempt's fins at twice its current (nfets of 96 and 1536 fins with 25.9 kOhm, pfets of 128 and 256 fins), which brings the sigma of the reference's ratio between the ends to about 0.011. The span chain is a copy of the output through an 8 times nfet mirror and a 5.66 times pfet mirror into a copy of the low divider at twice the bias cell's resistance (about 700 Ohm at tt and 843 Ohm at ss with passives at 1.2, so vctrl follows the step from the low preset with a time constant of 4.0 to 11.5 ns, within the 80 ns wait). The bias cell no longer makes ibias_cp, and at presel 2 it turns its own preset legs off and raises span_on, so the chain alone drives vpre. The logic takes a third count at ladder code 51 for the acquisition preset (``doc/logic.rst``), and its trim constant is 280. ``make ptat`` (``benches/ptat.py``, outside CI, transistors) reads the reference between -40 and 125 C changing by 0.584, 0.589 and 0.583 at tt, ss and ff against 0.586 for T, and the span by 0.585, 0.591 and 0.583, with a sigma of 0.010 to 0.012 and 0.013 to 0.015 over 20 seeds of the assumed mismatch, no seed failing (``doc/ptat.csv``). loop_gain_ends then reads the bandwidth at each end after the trim at the other at 13.77 to 16.83 MHz at tt, 13.10 to 16.09 at ss and 13.37 to 18.42 at ff, with at least 64.29, 65.87 and 57.06 deg (``signoff sim`` of the benches of 0958b79 at each corner, model from transistor block runs). The cold start grows by the third count's 192 cycles, to 2.555 us in the model bench at tt.

Model bench
-----------

Band readings after a vctrl step
   The first band runs stepped vctrl by 80 mV between segments. The regulator overshot, and vreg then came down only as fast as the ring discharged its 80 pF (about 8 mV/ns at the middle preset), so the first band read at each new level was up to 3 % fast. Each run now keeps vctrl rising, reaches each level by a 1 ns ramp and waits there longer than after a band change, and steps only the band within a level. The wait was 1 ns at first and is now 8 ns, because at ss, 125 C vreg also rises slowly after the ramp (see the loop bench's note on the model against transistors). With it the model bench at ss reads a bandwidth of 16.0 to 16.6 MHz after trim instead of 14.7 to 17.6 MHz, a least margin of 65.7 instead of 65.5 deg, and a random jitter estimate of 4.10 instead of 3.67 ps, with the pump code at N = 16 down from 29 to 27 (model bench, ``signoff sim``, ss, 125 C).

Kicks read at clk_div
   The first ISF run read the phase at clk_div and found every kick delayed by 7 ps, whatever its sign. clk_div comes through an AC-coupled restorer whose bias settles through 100 kOhm and 10 fF, so its edges drift for several nanoseconds after the start. The kicks and the held-vreg currents are now read at the ring node phase1, which runs at a steady period within a few cycles. At ff, -40 C the same restorer took about 3 ns to start toggling at all in band 0 at 0.25 V, so the band runs now start its input and output at vdd/2, near its threshold.

Pump without an operating point at ff
   At ff, -40 C the pump's operating point did not converge at code 64 and the middle preset, nor at code 29 and 377 mV (gmin and source stepping both failed), as the first closed loop had found at code 43. ``rshunt=1e12`` was enough for the first and not the second. The pump's decks now set ``rshunt=1e10``, which adds at most 74 pA at any node.

PFD run from an operating point
   The PFD's run first started from an operating point of the PFD, pump and bias cell. At tt ngspice settled it with up and dn both high, and at ff, -40 C it found none. The run now starts with uic from the operating point of the bias cell and the pump alone, with the PFD from zero, and the reset width is read from the second and third pairs of edges.

Regulator's response against a step with the ring running (open)
   The regulator's .ac response, with the ring replaced by its held-vreg conductance (2.7 to 3.5 times I/vreg over the three corners) and about 0.13 pF, has a complex pole pair near 670 MHz at tt that overshoots a step by 28 %. An 8 mV vctrl step with the ring running overshoots by 19 % and rises about 30 % slower, so the check differs from the fit by up to 20 % of the step at tt, 21 % at ss and 28 % at ff (model bench). The ring's ripple on vreg probably lowers the error amplifier's average gain. The difference lies far above the loop's crossover and moves its margin by well under a degree, so the fit stands and the bench prints the check's error.

Band 0 read too short at ss, -40 C
   ``make crossings`` at 6cae8d5 stopped the model bench at ss, 0.665 V, -40 C on "bands_low: clk_div has 1 rising edges at band 0, vctrl 0.250 V". The ring runs there at 1.22 GHz (vco bench at the same crossing), and the read window's length assumed about 1.7 GHz in band 0 at 0.25 V and a frequency rising with the square of vctrl. The same stop at 6293f40 shows a second cause in its raw file. The ring had not started at all in band 0. It drew under 12 uA from vreg until the switch to band 1 at 7.5 ns kicked it, and the clk_div rise at 6.2 ns was the restorer's bias drifting through vdd/2. The band runs started every ring node at 0 V, where the ring sits at its balanced point. At ff, -40 C it sat there for about 4 ns as well, which the note on kicks read at clk_div put down to the restorer. Once it ran, the other points at 0.25 and 0.2565 V held only 1.7 to 2.1 periods in their windows, and two of them (bands 2 and 4 at 0.25 V) one rising edge. At the ss corner (125 C) the windows of bands 0 to 2 at 0.33 V and of band 0 at 0.41 V held 1.9 to 2.1 periods.

   The band runs now start the ring unevenly (phase2 at vreg, phase1 and phase3 at 0 V), as the vco bench does, and the ring runs from the first nanosecond at every corner and at both crossings. Each read window holds two periods at a pessimistic frequency and is never shorter than 0.6 ns. The estimate takes band 0 at 0.25 V about 10 % under the vco bench's reading at each process and temperature end (for example 1.1 and 1.4 GHz at ss, -40 and 125 C), linear in temperature between the ends, and adds 13 % a band and vctrl to the power 1.2, as the vco bench sizes its segments. In every run after the change (the table below, and ff with passives at 1.2), every point held at least 2.20 periods, and every ring ran at least 10 % above its estimate. In band 0 at 0.25 V the window shrinks from 1.50 ns to 1.41 ns at tt, 1.43 ns at ss and 1.29 ns at ff, and it grows to 1.82 ns at ss, -40 C. Elsewhere it grows by up to 0.19 ns, mostly in bands 0 to 4 from 0.27 to 0.45 V, where the old windows held 1.9 to 3.1 periods. The 6 ns before the first point stay, because vreg overshoots by about 5 mV from its start and falls back only as the ring discharges it. The two band runs simulate 0.7 % longer at tt, 0.8 % at ss, 0.7 % shorter at ff and 7.5 % longer at ss, -40 C. The loop bench reads its bands, trims and halfway points on the same runs, which now simulate 4.3, 1.0 and 2.0 % longer at tt (19, 26 and 29 CPU-s in its run, about 2 CPU-s more of the bench's 1586). At tt it chose bands 5 and 0 and codes 23 and 21, and its transistor figures equal those of the README's run (3.557 ps at N = 16 and 1.841 ps at N = 8), so the choices did not move. The model's agreement reads 4.44 % in bandwidth (N = 16) and 16.41 % in step (N = 8), against 4.8 and 15.5 % in the README's run. Its ``op_retries`` reads 1, at the ripple run's operating point, which does not use these runs (loop bench, ``signoff sim``, tt, schematic, 4bd74f2).

   Every row figure is met at the corners and at the crossing except the random-jitter estimate at ss, -40 C, 5.04 ps against 5 ps, of which 4.10 ps comes from the regulator. Its row is specified at tt only. The runs are ``signoff sim`` of the model bench on the schematic, before at 6293f40 and after at 4bd74f2, five at once on a shared machine.

   .. list-table::
      :header-rows: 1

      * - Run
        - Bandwidth after trim
        - Least phase margin
        - Random jitter
        - Cold start
        - cpu_s
      * - tt, before
        - 15.97 to 16.76 MHz
        - 65.62 deg
        - 3.491 ps
        - 2.055 us
        - 257
      * - tt, after
        - 16.01 to 16.89 MHz
        - 65.70 deg
        - 3.497 ps
        - 2.055 us
        - 234
      * - ss, before
        - 16.01 to 16.59 MHz
        - 65.71 deg
        - 4.099 ps
        - 2.055 us
        - 251
      * - ss, after
        - 16.10 to 16.61 MHz
        - 65.74 deg
        - 4.090 ps
        - 2.055 us
        - 256
      * - ff, before
        - 16.32 to 18.87 MHz
        - 59.66 deg
        - 2.690 ps
        - 2.055 us
        - 350
      * - ff, after
        - 16.54 to 18.89 MHz
        - 59.83 deg
        - 2.706 ps
        - 2.055 us
        - 275
      * - ss, 0.665 V, -40 C, before
        - stopped
        -
        -
        -
        - 60
      * - ss, 0.665 V, -40 C, after
        - 15.37 to 16.18 MHz
        - 67.33 deg
        - 5.035 ps
        - 2.055 us
        - 240

   The band frequencies at the corners moved by at most 0.19 %, and of the 123 figures each corner prints only these moved by more than 1 %. The trim rounds to another pump code at one ratio at tt (N = 14, code 22 to 23, crossover 16.01 to 16.63 MHz) and at ss (N = 8, code 25 to 24, 16.56 to 16.12 MHz). At ff the crossover at N = 16 moved from 16.32 to 16.54 MHz (the least bandwidth) and at N = 14 from 17.10 to 16.89 MHz. The regulator's step check at ss moved from 14.73 to 14.89 %, and the kick diagnostics ``ring_isf_dc`` by 1.1 to 1.2 % and ``kick_even_part_fs`` by 1.2 to 8.0 %. cpu_s moves by far more between runs of unchanged decks on this machine than the windows do. Run in pairs side by side, twice, the old and new band decks took 277.6 against 270.7 CPU-s at tt, 249.2 against 264.1 at ss and 291.8 against 286.5 at ff (both runs and both repeats together).

Pump current without a first time point at ff with passives at 1.2
   In the same run at ff, -40 C with res_scale and cap_scale at 1.2, the bench stopped in pump_32 (the pump's current at code 32) on "Transient op failed, timestep too small", trouble with node icp5 at the first time point. The deck presets nothing, and ngspice searches its operating point from every node at 0 V. The log of the same stop at 6293f40 shows that the search itself failed before any time step. Dynamic gmin stepping, true gmin stepping and source stepping failed in turn, with the matrix near singular at the inner nodes of the dummies N33, N36 and N44, and then ngspice's transient search for the operating point stopped on the timestep. icp5 is only the first node that went to nan, and a shorter first step would not have helped. The same deck with .op alone found the point by source stepping, and with the bias cell's 22 inner nodes given by .nodeset from an operating point of the bias cell alone, it found it by dynamic gmin stepping.

   Every deck of the pump (the currents at each code, the PFD's start and the pump's noise) now searches its operating point from the bias cell's own, found once a corner in a deck of the bias cell alone into the same loads (``bias_start``, 0.1 CPU-s). The pump currents at the corners moved by at most 0.01 %. No retry was needed. The crossing now runs through, with 19.51 uA at code 32, a bandwidth of 15.14 to 17.48 MHz after trim, a least phase margin of 67.35 deg, 3.274 ps of random jitter and a cold start of 2.055 us (model bench, ``signoff sim``, schematic, 4bd74f2, 268 CPU-s).

   The pump's operating point is still fragile. We built the decks of the seven codes at the three presets at tt, ss, ff and both crossings (105 decks, the same decks run to 20 ps) with and without the .nodeset. Without it 17 needed source stepping and one failed (code 32, 0.3675 V, ff with passives at 1.2). With it 10 needed source stepping and none failed. The dummies' inner nodes belong to the device model and cannot be given a start.

Ring's capacitance and noise without an operating point at ss, -40 C
   With both mends above, the run at ss, 0.665 V, -40 C stopped next in ring_capacitance (the ring on a held vreg with its three nodes held, .ac) on "Transient op failed, timestep too small". Gmin and source stepping both failed, with the matrix near singular in the band decoder. The deck of ring_noise (the same ring, .noise) from the tt run, rerun by hand with the models and supply of this crossing, failed the same way. Both decks now set ``rshunt=1e10``, as the pump's decks do, and both then converge there by dynamic gmin stepping. The shunt adds 0.1 nS a node, against about 75 uS of the ring's capacitance at 100 MHz, and the ring's capacitance at the corners moved by at most 0.17 % (model bench, ``signoff sim``, 6293f40 against 4bd74f2). The shunt also changes what the noise deck costs. Run in pairs side by side, twice, ring_noise at ff took 8 to 10 CPU-s instead of 80 to 96, because 44 of its 48 operating points had needed source stepping, at ss 18 to 19 CPU-s instead of 5 to 6, and at tt the same 14 to 15 CPU-s. ring_capacitance at ff took 1.9 CPU-s against 17.8 in the bench's own runs. Together with the band runs, the model bench should therefore cost about the same at tt, about 10 to 25 CPU-s more at ss and about 90 CPU-s less at ff.

PFD
---

Charge sharing on the arm node
   The input PMOS sat at vdd and the reset PMOS next to the arm node. After each reset the node between them dumped up to 0.28 V into the arm node, which fired a second up or dn pulse about 250 ps later. Swapping the pair so that the input PMOS sits next to the arm node fixed it.

Set node pulled up by its own input
   The set node first precharged whenever the input was low, as in a TSPC flip-flop. That ended every up pulse at the falling edge of ref, so fb at 380 MHz averaged slightly down instead of up. Now only the reset pulls the set node up, and a weak 1-fin, 60 nm keeper holds it between resets.

Reset pulse too wide at ss
   A NAND-NAND reset gave pulses of 45, 62 and 34 ps at tt, ss and ff, over 50 ps at ss. An OAI21 with 1-fin devices was slower still, because two 1-fin PMOS in series pull it up. The OAI21 with 2 fins gives 39, 54 and 29 ps.

Static phase error not from the PFD
   The locked loop settles with fdiv 3.6 ps ahead of the reference at tt. With ref and fb from matched drivers and the pump as the load, the PFD's upb and dn pulses (the pump's switch gates) are equal with fb 0.13 ps late at tt and 1.0 ps early at ss, and up and dn with fb 0.6 ps and 2.2 ps late (block runs, transistors, widths at vdd/2). In the core, fdiv rises more slowly than ref (8.6 ps against 5.2 ps from 20 to 80 %), and if the PFD's input devices switch near 0.3 V that makes the loop settle with fdiv about 0.35 ps later (an estimate from the edge shapes). At tt both shares are small and act against the fdiv lead, so that lead comes from the pump. At ss up to 1 ps of the 4.7 ps lead may be the PFD's, because at zero skew its upb pulse is the wider one there. The PFD and the divider's output stage are left as they are for now.

Static phase error from the switches' on-times (open)
   In lock fdiv leads the reference by 3.55 ps at tt and 4.77 ps at ss (loop bench, ``signoff sim``, transistors), while the PFD's own offset is under 1 ps. A run started in lock at tt with the PFD's outputs saved shows the cause. The up and dn pulses are about 40 ps wide at vdd/2, with 16 to 21 ps edges from the 2-fin output stages, which drive the pump's 16-fin up and 12-fin down switches. Those switches have their sources near vctrl, so the up switch conducts only while upb is near ground and the down switch only while dn is near vdd. For the same width at vdd/2, upb's low pulse measures 30 to 32 ps at 0.15 V and dn's high pulse 25 ps at 0.55 V, so the up switch conducts longer, and the loop settles where dn is the longer pulse, with fdiv early. The pump bench does not see this, because its pulses are lock-like in width but its figure is read from long pulses. Each attempt below was judged by the phase error 90 to 120 ns into a run started in lock at tt (with the edge still drifting by about 0.3 ps towards its final value) and by the pump bench at tt and ss (``signoff sim``, schematic).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Phase error at tt
        - pump_mismatch at tt and ss
        - Result
      * - 0
        - none
        - -2.6 to -3.2 ps
        - 1.39 and 1.98 %
        - as landed
      * - 1
        - last stage of up, upb, dn and dnb from 2 to 4 fins
        - +0.3 to -0.6 ps
        - 1.97 and 2.64 %
        - pump_mismatch missed at ss, not kept
      * - 2
        - last stage of dn and dnb only from 2 to 4 fins
        - +2.4 to +1.7 ps
        - 1.87 and 2.31 %
        - pump_mismatch missed at ss, not kept
      * - 3
        - last stage of upb from 2 to 1 fin, to shorten the up switch's on-time instead
        - +6.4 to +5.8 ps
        - 1.70 and 2.43 %
        - overshoots, and pump_mismatch missed at ss, not kept

   Every change to the switches' edges moves the pump's pulsed mismatch at ss, which sits at 1.98 % against the 2 % limit, so the static phase error cannot be traded against it from the PFD side alone. The next thing to try is to give the pump's pulsed mismatch margin first (the down switches' charge injection at ss), then balance the edges.

Upper bands read under 50 steps a cycle
   The model bench's two band runs and the loop bench's band, trim and halfway runs all ran at 3.125 ps, 50 steps of 6.4 GHz, so bands 3 to 7 got 48 down to 29 steps a cycle at their top (band 7 at 0.45 V, tt). Each oscillator run now takes 50 steps a cycle of its fastest point, from a high estimate of each point's frequency: band 7's frequency at 0.45 V at the run's corner and temperature (the vco bench's table), 13 % less a band below it, and vctrl to the power 1.2 below 0.45 V. The loop bench's band reads at tt and ff fall at least as fast as that power (1.38 to 1.8). Both benches print the fewest steps a cycle that a read got (``steps_per_cycle_min``), and a read under 45 fails, since it means the estimate was low. The held-ring run, which reads each band's frequency on a held vreg 15 mV either side of its operating point, takes its step from 1.1 times the fastest operating point's frequency. The regulator's step check reads vreg's cycle means at the 6.4 GHz lock point, not a frequency, and stays at 3.125 ps, as do the pump, preset and PFD decks, which hold no ring.

   At tt the model bench's steps went from 3.125 ps to 3.119 ps in the run that holds the low levels and to 1.69 ps in the run that holds band 7 at 0.45 V. The bands read up to 0.11 % faster (band 7 at the middle preset 7.8331 GHz against 7.8244 GHz), the bandwidth after trim 16.02 to 16.93 MHz against 16.01 to 16.89 MHz, the least margin 65.65 against 65.70 deg, and the fewest steps a cycle 52.2. The bench took 233 CPU-s against 186 CPU-s for 7b6ff95 run beside it, of which the band runs 144.7 against 104.8 CPU-s (model bench, ``signoff sim``, tt, schematic, 0554ebe). At ss and ff the same bench took 176 and 252 CPU-s, with the band runs at 4.27 and 2.17 ps and at 2.53 and 1.45 ps, a fewest steps a cycle of 52.6 and 52.1, and a least margin of 65.66 and 59.88 deg (model bench, ``signoff sim``, schematic, 7e23f7c). Splitting the two runs by band group (bands 0 to 3 and 4 to 7 at all five levels) would have left the fast group just as fine and doubled the level changes, at 9 ns each, and the estimate priced it at 63.1k steps against 43.5k for the split by level and 31.3k before, so the split by level stays. The loop bench's band, trim and halfway runs went to 2.28, 2.28 and 2.56 ps at tt, 3.13, 2.44 and 2.75 ps at ss and 1.86, 2.36 and 2.66 ps at ff. They cost 67, 60 and 71 CPU-s at tt, ss and ff, and the fewest steps a cycle read 52.3, 51.1 and 52.4 (the loop bench runs of the Loop bench notes).

Dividers
--------

No operating point
   ngspice finds no DC operating point for a deck that holds the TSPC dividers. Every bench and the settling run start from zero with ``uic``, and the loop bench presets the filter, vctrl and vreg by ``.ic``.

Early stop at a long time step
   A divide-by-M run at 1 GHz, ff, 125 C, with a 20 ps maximum step, stopped partway with exit code 0, and only "aborted" in the log showed it. Benches now use a maximum step of a fiftieth of the fastest clock and check the log and the last time point.

Latency read as a slip at doubled wire loads
   With wire_scale = 2 the vco bench missed ``divider_margin`` at ss and tt, -40 C (-100 % at both), read ``divider_failures`` = 3 at ss, -40 C (bands 5, 6 and 7 at 0.45 V), and its ss, 125 C run stopped in the drift run at -40 C ("the divider miscounts in band 2"). None of these is a miscount. Each one is a single fdiv interval of nine clk_div rises followed by intervals of eight, where the clock's period steps down past the delay from a clk_div rise to the fdiv rise it launches. The bench counts clk_div rises between fdiv rises, so when one more clock rise fits inside that delay, the interval across the step reads nine and the pair has no interval of seven beside it. Across each of these steps the delay moves by less than 1.5 ps, and div2_out and fdiv count exactly 2 and 4 rises of their own inputs. The 10 % margins read at wire_scale = 1 are the same effect, at the shorter delay.

   .. list-table::
      :header-rows: 1

      * - Run (signoff sim, vco bench, transistors)
        - Delay from clk_div to fdiv
        - Step that reads a slip
        - Bench reading
        - Each divider against its own input
      * - ss, -40 C, wire_scale = 2, divider run
        - 91 ps (div2 35 ps, divn 56 ps)
        - 93.4 to 85.1 ps
        - ``divider_margin_pct`` = -100
        - counts right to the 17.2 GHz step (+46 %), miscounts at 18.9 GHz
      * - ss, -40 C, wire_scale = 2, band sweep
        - 92 ps
        - band 6 to band 7 at 0.45 V, 100 to 89 ps
        - ``divider_failures`` = 3
        - no slip
      * - ss, 125 C, wire_scale = 2, drift run at -40 C
        - 92 ps
        - band 2 to band 7 at 0.45 V, 163 to 89 ps
        - run stopped
        - no slip
      * - tt, -40 C, wire_scale = 2, divider run
        - 70 ps (div2 27.5 ps, divn 42.6 ps)
        - 73.7 to 67.2 ps
        - ``divider_margin_pct`` = -100
        - counts right to the 21.8 GHz step (+61 %), miscounts at 24.0 GHz
      * - ss, -40 C, wire_scale = 1, divider run
        - 70 ps (div2 27 ps, divn 43 ps)
        - the step to 15.7 GHz
        - ``divider_margin_pct`` = 10
        - counts right to the 20.9 GHz step (+77 %), miscounts at 23.0 GHz

   The last column reads the same raw files again, with div2_out judged against clk_div (ratio 2) and fdiv against div2_out (ratio 4) by ``tuning.divider_slips``. The delays are read from the same files.

   We also drove the two dividers from a source held at one frequency (a deck like the bench's divider run, 96 to 128 clock cycles, wire_scale = 2, ratio 4 unless stated). divn counts right up to 17.25 GHz at clk_div at ss, -40 C and up to 23 GHz at tt, -40 C, 1.47 and 1.70 times the saturated ring (11.76 and 13.55 GHz), and above that it settles into dividing by 5. Its speed path is the rise of ff0_a through NH6, NH7 and the clocked NH9, which cannot start before clk falls. At 17.25 GHz at ss, -40 C, ff0_a crosses vdd/2 18 ps before the next clk rise and is sampled at 0.375 V. With divsel = 1 to 4 (four PMOS in series through NH1, NH2 and NH3 or NH4) the counter still counts right at 12.94, 14, 15 and 16 GHz at ss, -40 C, and at tt, 25 C with wire_scale = 1 every ratio from 4 to 8 counts right with 7 GHz at its input.

   The counter was therefore left unchanged, and the vco bench now judges each divider against its own input (``tuning.chain_slips``), with v(div2_out) saved in the band sweeps too.

Regulator
---------

Input pair starved at the bottom of the range
   An rvt input pair left the tail node at 2 mV at vctrl = 0.25 V, so the amplifier had almost no gain there. A wide slvt pair holds the tail at 0.06 to 0.16 V. The slvt pair goes against the rule of higher-threshold devices on vctrl, but its measured leakage into vctrl is at most 21 pA.

Mirror too small for rejection
   A mirror of 2 to 4 fins held its node at 0.28 V, left the feedback device with under 0.1 V across it and limited rejection to -27 dB even at DC. A 24-fin mirror gives -43 dB at 100 MHz at tt.

Pass device out of headroom
   An lvt pass device of 160 to 240 fins stalled vreg at 0.52 V in band 7, because the amplifier's output cannot go below its tail node (0.24 V there). A 720-fin slvt device regulates to 0.5625 V at tt. At ss, 125 C the top of band 7 is still out of regulation (vreg 0.559 V at vctrl = 0.45 V).

Peaking at the pass gate
   The pole at the pass gate, near the 690 MHz crossover, gave 6 dB of peaking. A plain resistor from the gate to vdd damped it but moved vreg by 4 to 8 %. A series RC (15 kOhm, 0.25 pF) cuts only the high-frequency gain. With 1 pF in that branch its 15 ns time constant left the low bands 3 to 4 % off after a 12 ns start, so 0.25 pF was kept.

A larger pass device for ss
   A 1200-fin pass device with a larger amplifier made rejection at ss, 125 C worse (-23.7 dB) and the phase margin at ff, -40 C worse (36 deg). It was reverted, and the bleed step was cut from 150 to 100 uA instead.

Systematic offset from the mirror's level
   The vco bench at tt read vreg 8 to 10 mV above 1.25 vctrl at 125 C in band 0, where lock at 3.2 GHz sits. The pass gate sits near 0.54 V at that current while the lvt mirror diode sat at 0.44 V, and with the amplifier's gain of about ten the difference shows as an offset. An slvt mirror of the same 24 fins lifted the diode to 0.49 V and left 5.1 to 6.0 mV at tt, 125 C over the lock span of band 1 (vco bench). With 32 slvt fins the diode sits at about 0.51 V, near the pass gate's level at the lock points. The error cannot be centred over the whole control range this way, because the pass gate moves by 0.14 V from the bottom to the top of band 7 while the amplifier's gain stays near ten.

Loop phase margin at high pass current
   With the ring as its incremental load, the regulator's loop gain crossed at up to 0.9 GHz at ff, -40 C with about 30 deg of margin in the middle and top of the range, because the crossover rises with the pass device's current while the pass-gate pole stays put. A larger CREG (120 pF) gave 46 deg at tt, -40 C at 50 % more area. The gate network went from 15 kOhm and 0.25 pF to 5 kOhm and 0.4 pF instead, which cuts the amplifier's gain above about 80 MHz and gives 52 deg at ff, -40 C, 61 deg at tt, -40 C and 65 deg at ss, 125 C with estimated loads. Its time constant falls from 3.75 to 2 ns, which also shortens vreg's settling after a step.

Regulator crossover under the plan's bandwidth at 125 C (open)
   The vco bench at tt, 125 C puts the regulator's loop-gain crossover at 82 to 180 MHz over the bands and the control range (146 to 427 MHz at -40 C), lowest in band 0 at 0.25 V. The plan asks for a closed-loop bandwidth of at least 167 MHz. The first cut's network gave 130 to 270 MHz at tt, 125 C with estimated ring loads, so it missed too, and the 5 kOhm gate resistor lowered it by about a third. The loop model must take the regulator's pole from the bench at each corner until this is mended.

Regulation error read during the step response
   With the averaging fixed (see the vco bench's notes), the bench reads ``reg_error`` as 6.55 mV at ff, -40 C, 6.25 mV at ff, 125 C, 5.73 mV at tt, 125 C, 6.50 mV at ss, 125 C, 4.77 mV at tt, -40 C and 1.33 mV at ss, -40 C (vco bench, schematic). Each figure over 5 mV comes from a point read at 125 C in a band the search picks, for example band 0 near 0.35 V at 125 C in the run at ff, -40 C and band 2 at 0.30 V in the run at ss, 125 C. Most of it is the regulator still settling. The first band after each 50 mV vctrl step gets 1.2 ns and about a period before it is read, while the loop crosses over at only 53 to 180 MHz at 125 C. A step of vctrl from 0.30 to 0.35 V into the regulator with a Thevenin ring load (our own deck) overshoots by 4 to 7 mV above its final value between 3 and 5 ns after the step at 125 C, and settles within 1 mV after 10 ns. The static error is much smaller. The regulator's operating point with the ring as its measured load (which the bench computes for the .ac) gives +2.2 mV over the span of band 2 at ss, 125 C, where the bench reads 6.5 mV, and +2.2 to +1.2 mV over band 1's span at tt, 125 C, where it reads 5.7 mV. At ff, -40 C this operating point agrees with the running ring within 0.5 mV.

   The static error follows the five-transistor amplifier's finite gain, because the pass gate moves by about 0.15 V over 1 to 4 mA of pass current. At 125 C the PMOS loads have only 0.12 to 0.2 V across them when the pass gate is high, so a longer channel gains little there (a 40 nm input pair takes the slope over 1 to 4 mA at ff, 125 C from 9.5 to 8.0 mV, 40 nm loads to 8.9 mV, from a DC sweep of load current in our own deck). We made three attempts.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Result
      * - 1
        - Input pair NNFB and NNCTRL at 40 nm instead of 20 nm, for more gain
        - ``reg_error`` 5.66 mV at tt, 125 C (5.73 mV before, vco bench). At ss, 125 C the bench's run at the other temperature stopped ("the divider miscounts in band 2 at -40 C, or the ring stopped")
        - The gain rises by about 15 % and the settling share is unchanged. Not kept
      * - 2
        - Two stages: the five-transistor stage drives a PMOS common-source stage (32 fins slvt at the mirror's current per fin, 60 uA rvt sink) that drives the pass gate, with 2.5 kOhm and 3 pF from the first stage's output to vdd
        - Static error 1.7 mV or less at every corner and temperature from 1 to 4 mA (DC sweep, our own deck). vco bench: ``reg_error`` 5.15 mV and phase margin 6.4 deg at ff, -40 C, ``reg_error`` 5.65 mV and rejection -24.3 dB at ss, 125 C
        - The second stage's gain raises the crossover at -40 C to 1.3 GHz, past the pass gate's pole, and the PMOS stage on vdd no longer lets the pass gate follow vdd, so rejection falls. Not kept
      * - 3
        - Attempt 2 with 0.8 kOhm and 20 pF, so that the high-frequency gain stays near the single stage's
        - Phase margin 45.7 deg at ff, -40 C and 56.8 deg at ss, 125 C, worst rejection over the range -21.6 dB at ff, -40 C, and the crossover at ss, 125 C falls to 33 MHz (the bench's .ac on the ring loads of the vco runs, our own deck). The step overshoot at 125 C stays at 6 to 8 mV
        - Static error gone, but settling slower and rejection worse, with 20 pF more. Not run on the bench, not kept

   A larger gate resistor (7 kOhm) raises the crossover at 125 C by about 10 % and cuts the overshoot at tt, 125 C from 7.6 to 5.7 mV, but leaves 47.6 deg at ff, -40 C and the static +3 to +4 mV at 125 C, so it would not meet the row either. The row as the bench reads it needs the regulator settled to 5 mV (8 % of the step) within about 2 ns of a 62.5 mV step at every corner, that is a well-damped closed-loop bandwidth over about 300 MHz at ss, 125 C, while the same loop crosses over at up to 0.7 GHz at ff, -40 C with the pass gate's pole close by. We see no change of the single stage that does both. In lock vctrl moves far more slowly than the bench's steps, so the static error (under 2.5 mV in the lock spans we checked) is what the ring sees. We propose that the bench reads vreg only after the regulator has settled (a longer settle after each level change, at some CPU cost) or judges the row at the regulator's operating point with the measured ring load. That is a change to how the row is measured and is left to the integrator. The bench now reads the row settled (see the note on the settled reading below).

Regulation error at the regulator's operating point (not kept)
   The regulator deck that the vco bench runs for the loop's .ac also solves the regulator's operating point with the ring as its measured load (a Thevenin source through each measured point with the measured slope). Judged there over the same spans, ``reg_error`` read 1.75 and 1.79 mV at tt, 0.52 and 1.71 mV at ss and 3.79 and 1.84 mV at ff (-40 and 125 C, vco bench with a second regulator deck at the other temperature, ``signoff sim`` at 7a42abe with the change). To see whether the operating point stands for the running ring, we held vctrl for 30 ns at four points at ff and read vreg over whole ring periods in each 6 ns from 6 ns on (our own deck from the bench's circuit, transistors). Every window read the same to 0.02 mV, so the ring had settled. Band 3 at 0.30 V at -40 C read +0.61 mV against +0.71 mV at the operating point, and band 0 at 0.35 V at 125 C +0.62 against +0.90 mV. At 0.45 V, where the pass device carries its largest current, band 7 at -40 C read -4.44 against -3.62 mV and band 3 at 125 C -5.28 against -3.79 mV. The operating point reads up to 1.5 mV too small there, so it cannot stand in for the running ring, and the change was dropped. The last point is the one that sets the row at ff: at 125 C the 6.4 GHz lock in band 3 needs 0.463 V (``band_drift``), so the span runs to 0.45 V, where the settled ring misses the row by 0.28 mV. The row therefore misses at ff even with the regulator settled, and a mend of ``band_drift`` that brings that lock below 0.45 V would help it too.

Regulation error read settled
   The vco bench now reads ``reg_error`` after the regulator has settled, with the running ring as its load. After the picks, each picked band runs on its own with vctrl held in turn at both ends of the span that lock needs (the lock here and the lock that the drift run finds at the other temperature end, each clamped to 0.25 to 0.45 V), and a second run at the other temperature end holds the other end's lock. vreg is read over whole ring periods at the end of each hold, and the row takes the largest difference of those reads from 1.25 vctrl, either way. The sweep's old reading is kept beside it as ``reg_error_unsettled_mv``. How the runs are built and how long they hold is in the vco bench's notes. The table gives the figures of the bench at 3d122b1 (``signoff sim``, schematic, transistors), which equal those at 748fc69, with the old reading, which equals the CI run of c3634c0 at every corner. The worst read is given as band, vctrl and the temperature it was read at, with its sign.

   .. list-table::
      :header-rows: 1

      * - Run
        - ``reg_error``, settled
        - Worst read
        - Old reading (CI of c3634c0)
        - ``reg_overshoot_mv``
      * - tt, -40 C
        - 1.65 mV
        - band 5, 382.4 mV, 125 C, -1.65 mV
        - 4.73 mV
        - 4.93 mV
      * - tt, 125 C
        - 1.94 mV
        - band 1, 314.6 mV, 125 C, +1.94 mV
        - 5.74 mV
        - 2.65 mV
      * - ss, -40 C
        - 0.46 mV
        - band 7, 335.0 mV, 125 C, -0.46 mV
        - 1.32 mV
        - 2.93 mV
      * - ss, 125 C
        - 1.79 mV
        - band 2, 314.7 mV, 125 C, +1.79 mV
        - 6.50 mV
        - 2.20 mV
      * - ff, -40 C
        - 3.79 mV
        - band 3, 450.0 mV, 125 C, -3.79 mV
        - 6.53 mV
        - 7.28 mV
      * - ff, 125 C
        - 1.85 mV
        - band 0, 316.8 mV, 125 C, +1.85 mV
        - 6.24 mV
        - 3.71 mV

   Read settled, the row is met at every corner and both temperature ends. The static error is largest at 125 C, positive at the bottom of the 3.2 GHz band's span and negative at the top of the 6.4 GHz band's. The same point read in two runs agrees within 0.05 mV whether it follows a step or a start from the operating point (band 0 at ff, 346.3 mV, 125 C read +0.95 and +1.00 mV, and at 316.6 and 316.8 mV, -40 C, +0.35 mV in both). At ff the 6.4 GHz lock at 125 C needs 0.462 V in band 3 (``band_drift``), so that span ends at 0.45 V, and the worst read of the row is there. Held 30 ns, from the bench's start and from a start with the guessed ring current, the same point read -3.794 mV in both, every window of eight ring periods within 0.01 mV of the last from 5 ns on (our own decks from the bench's at a11b873, transistors). The note above read -5.28 mV at that point at 7a42abe, which is more than the row allows, and -3.79 mV at the operating point. The vco bench's circuits have not changed since, and we have not found why the two readings of the running ring differ.

   The spans come from the picks, so they follow the search preset. In copies of 748fc69 and ee64086 with the bench's middle preset at 0.3175 V instead of 0.35 V (the bias cell still gives 0.35 V, so only the bench's pick moves), the run at tt picks bands 1 and 6 at -40 C and bands 2 and 7 at 125 C. It reads ``reg_error`` as 1.26 mV at -40 C (band 1, 336.5 mV, 125 C, +1.26 mV) and 2.52 mV at 125 C (band 2, 298.6 mV, 125 C, +2.52 mV), where the old reading gives 4.75 and 7.48 mV, the same in both copies (``signoff sim``, schematic, transistors). The positive error at 125 C grows towards the bottom of the range, so the lower lock points take the worst read closer to the row.

   ``reg_overshoot_mv`` is the largest excursion of vreg, in means over two ring periods, past its settled value after the step between the two ends of a span. It is 2.2 to 7.3 mV for steps of 12 to 72 mV, largest for the step from 378.2 mV to 0.45 V in band 3 at ff, -40 C. In lock vctrl moves far more slowly, so the overshoot is a figure for the datasheet and not part of the row.

Regulation error at the crossings (open)
   ``make crossings`` at 6cae8d5 read ``reg_error`` as 5.81 mV at ff, 0.665 V, 125 C and 7.13 mV at ss, 125 C with res_scale and cap_scale at 0.8 (vco bench, schematic). We did not check which points gave them. With passives at 0.8, CREG is 64 pF and the gate network 4 kOhm and 0.32 pF, and the same run reads the weakest rejection at 100 MHz so far (-32.8 dB) and 59.0 deg of phase margin. The psj bench at that crossing reads 3.52 ps, well inside 8 ps. The figures at ss, 0.665 V, -40 C and ff, -40 C with passives at 1.2 meet the row (1.33 and 3.30 mV).

Ring
----

Ring power under the jitter budget
   The first ring drew 0.30 to 0.45 mW at 6.4 GHz, under the 0.5 mW that its random-jitter share needs. Every ring device was scaled by 1.5, which gives 0.58 mW.

No operating point when cold
   ``.op`` with the ring in place fails at ss, -40 C, and ``.nodeset`` fixes some points but breaks others. The ring benches start from initial conditions with ``uic``.

Band drift at ff, -40 C (open)
   ``band_drift`` reads -12.6 mV at ff, -40 C (vco bench, schematic, before and after the averaging fix). At -40 C the search picks band 3 for 6.4 GHz, whose frequency at the middle preset is 6.08 GHz, 5 % under the target, and it locks at 0.378 V. At 125 C the same band reaches only 6.25 GHz at 0.45 V, so lock would need 0.463 V. The 3.2 GHz pick (band 0) moves from 0.317 to 0.347 V and is not the problem. The ring's shift from -40 to 125 C at ff is much larger than the plan's 15 % at the top of the range. With band 3 at a held vreg (ring alone, our own deck) the ring runs 0.83 times as fast cold as hot at vreg 0.3125 V, 1.21 times at 0.459 V (the middle preset) and 1.30 times at 0.5625 V. Above the middle preset a band covers only 1.22:1 at 125 C, while the band picked cold needs 1.21 times the half band step, up to 1.29:1. The row therefore holds only when the band's middle frequency lands within about 1 % under the target, which the search (rule S3) cannot ensure. The tempco comes from the slvt devices, which at ff work well above their zero-temperature-coefficient point at the top of the range. We made four attempts. The first three were judged by the ring alone at ff, band 3 (our own deck), the fourth by the vco bench.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Result
      * - 1
        - Every ring inverter and leg device lvt instead of slvt (switches unchanged)
        - Cold/hot 0.49 at 0.3125 V, 1.10 at 0.459 V, 1.25 at 0.5625 V. The ring runs at 0.36 times its speed at 0.3125 V and 0.79 times at 0.5625 V, cold
        - The top barely improves and the bottom of the range collapses. Not run on the bench
      * - 2
        - Ring inverters and legs at 40 nm instead of 80 nm
        - Cold/hot 0.75, 1.13 and 1.22 at the same three levels, with the ring 2.1 to 2.4 times as fast
        - Needs the ring resized, and more capacitance to bring the frequency back costs the same factor in power. Shorter devices also have more flicker. Not run on the bench
      * - 3
        - Only the NMOS of the inverters and legs lvt
        - Cold/hot 0.70, 1.19 and 1.30
        - No gain at the top. Not run on the bench
      * - 4
        - Only the PMOS of the inverters and legs lvt (NP1 to NP3, NPL11 to NPL37)
        - Ring alone: cold/hot 0.53, 1.09 and 1.24. vco bench: ``band_drift`` +62.3 mV at ff, -40 C, +63.6 mV at ss, -40 C and +88.3 mV at tt, -40 C, with range, overlap, divider margin, phase margin and rejection met there. ``reg_error`` 5.98, 10.0 and 5.47 mV there (read during the regulator's settling at 125 C, see the Regulator's notes). At tt, 125 C the bench's run at -40 C stopped ("the divider miscounts in band 1 at -40 C, or the ring stopped"). S at the 3.2 GHz lock point rises from 5.34 to 6.40 /V at ss, -40 C and from 5.23 to 5.79 /V at tt, -40 C
        - Meets the row where it ran, but the ring then covers about 5:1 in a band and runs at 0.62 GHz at 0.25 V at ss, -40 C. Supply jitter rises far more than S does: the psj bench at ss, -40 C reads 11.94 ps at 3.2 GHz in band 3 and 8.58 ps at 6.4 GHz (``supply_jitter`` missed, limit 8 ps), against 1.69 and 2.84 ps with the slvt ring (same bench and corner). We have not looked into why. The gain trim and the loop benches would also have to be run again, and the vco bench does not yet run at tt, 125 C. Not kept

   Attempt 4 is the direction we would follow: it halves the shift at the middle preset. It needs the band legs re-sized for the new tuning span, a psj run at ss at both temperature ends, and the loop and model benches at every corner.

Ring frequency following vdd besides vreg (open)
   The psj bench's ripple runs (20 mV peak to peak at 100 MHz on vdd, vctrl held) show a path from vdd into the ring's frequency that vreg does not carry. clk_buf's TIE, less what vreg's own waveform explains through the bench's S, fits 0.012 to 0.055 of the frequency a volt of vdd, with a delay term of -0.028 to -0.073 ps/mV and 0.004 to 0.27 ps rms left over (offline, the 12 ripple runs of the CI run of 8c6a568). Through vreg, S times the measured rejection gives 0.011 to 0.055 a volt, so the direct path is as large as the designed one, and except at ff, 3.2 GHz it is the larger below 30 to 130 MHz. It is not the leg footers, since the ring's current hardly moves with vdd (Rejection bench notes). The restorers' coupling into the ring's nodes is a candidate that we have not checked. One tone cannot tell this path from a delay that lags vdd. Under the load step it makes the TIE two to three times that through vreg alone (datasheet, load-step jitter). No change was tried.

Band drift at ff with passives at 1.2 (open)
   ``make crossings`` at 6cae8d5 read ``band_drift`` as -11.4 mV at ff, -40 C with res_scale and cap_scale at 1.2 (vco bench, schematic), against -12.6 mV at the ff corner. The shortfall has the same cause as at the corner, the ring's speed at ff falling too much from -40 to 125 C, and the larger passives change it little.

Band drift: what each mechanism would need (open)
   We worked out from the tuning curves what each kind of cure must do before building any of them. The curves are those of the clean-clone CI run of a38928b (vco bench, schematic), with each end's eight bands and the picked bands read at the other end. The figures below were computed offline from those curves with the bench's own band pick and lock-point fits, with no new simulation. Of the twelve cases (three corners, two targets, picked cold and run hot or picked hot and run cold) only one misses. Band 3, picked for 6.4 GHz at ff, -40 C, locks at 378.2 mV and would need 462.0 mV at 125 C. Picked cold, the lock moves up by 12 to 84 mV, and picked hot it moves down by 15 to 30 mV, so every other case keeps at least 64.6 mV. The same band in the 125 C run's own sweep needs 468.0 mV, so two runs of one circuit differ by about 6 mV there.

   .. list-table::
      :header-rows: 1

      * - Mechanism
        - Needed at the worst case (ff, band 3, 6.4 GHz, picked cold)
        - One setting for every corner
        - Costs and rows at risk
      * - Ring temperature coefficient
        - Cold/hot ratio at vctrl 0.45 V from 1.293 to 1.265 (2.2 %), or to 1.241 (4.0 %) for any band whose middle lands up to half a step (6.5 %) under the target
        - Yes. Every other case allows the ratio at 0.45 V to rise to 1.52 or more
        - Device change of the ring. The lvt PMOS attempt took ``supply_jitter`` at ss, -40 C to 11.9 ps. range_low, band_overlap, divider_margin and the gain trim move with the tuning span
      * - PTAT term into the regulator's feedback node
        - vreg 15 mV higher at 125 C than at -40 C with the bands as picked (0.09 mV/C), 20 mV with the picks done again on each end's own sweep, 27 mV (0.16 mV/C) for any pick within half a step
        - Yes, 20 to 110 mV (0.12 to 0.67 mV/C) with the term zero at -40 C, 12.5 to 100 mV with it zero at 42.5 C. Above that the ss picks made cold reach 0.25 V at 125 C
        - ``reg_error`` as defined reads the term as error. The term needs about -45 dB from vdd to vreg at 100 MHz of its own. A small bias branch and a filter capacitor. reg_phase_margin if the filter loads the feedback node
      * - Continuous fine trim beside the band
        - 2.3 % of frequency to keep lock inside 0.25 to 0.45 V, 4.0 % for any pick, and up to +-25 % to hold vctrl at the middle preset
        - Yes
        - A second slow loop, a window comparator on vctrl (leakage into the filter at 125 C), a trim device in the ring or a code into the regulator. A digital step of 0.1 % gives about 23 to 40 steps for the window alone
      * - Band search at a lower preset
        - Search preset 0.31 to 0.325 V instead of 0.35 V (fractions of vdd as now), so that the lock picked cold stays under 0.45 - 0.09 V with any pick error
        - Yes. Every preset from 0.3075 to 0.345 V keeps every case at 47.6 mV or more in this run
        - A fourth preset in the bias cell (presel code 3 is free) or a lower middle preset. Locks move 20 to 30 mV down, so S at the lock point, supply_jitter, reg_rejection and the secant-to-slope ratio behind the bandwidth rows move
      * - Wider control range or larger regulator gain
        - vctrl to 0.462 V, or a gain of 1.28 instead of 1.25
        - Yes
        - The control range is the specification's. A gain of 1.28 puts vreg at 0.45 V 87 mV under vdd at ss, 0.665 V, against the plan's 100 mV (Gyrel architecture, Operating plan), where the regulator already runs out of regulation at 125 C. Not open to us

   The cold/hot ratio here is that of one band at one vctrl, so it also holds the few mV by which the regulator's output differs between the ends. At ff the band picked cold reaches 8.093 GHz at 0.45 V at -40 C and 6.258 GHz at 125 C. For the hot lock to stay inside 0.45 V the ratio must not exceed 8.093/6.4, that is 1.265. With the pick as it fell (band 3's middle 6.109 GHz, 4.8 % under the target) that is a cut of 2.2 %. A band whose middle lands half a step under 6.4 GHz would need the hot band to reach 6.52 GHz, 4.0 % more than now, so a ratio of 1.241. In the other direction the ratio at 0.25 V (0.77 to 0.85) has a wide margin, because the hot ring is faster there. A cut of 4 % at the top is small beside the 1.21 to 1.30 that the ring shows, but it has to come from the devices' own temperature behaviour. The slvt devices at ff sit well above their zero-temperature-coefficient point at vreg 0.56 V, so the cure means a higher threshold, a shorter channel or a smaller overdrive (attempts 1 to 4 above), each of which moved the bottom of the range or the ring's size.

   Attempt 4 (lvt PMOS) read 11.94 ps at 3.2 GHz at ss, -40 C against 1.69 ps with the slvt ring (attempt 4 above), while the bench's S rose only from 5.34 to 6.40 /V. Through vreg alone the TIE is S A ``|H|`` / (pi fm). With A = 10 mV and fm = 100 MHz, 1.69 ps at S = 5.34 /V gives ``|H|`` = -40.1 dB, close to the -40.85 dB that the vco bench reads there. The 11.94 ps at 6.40 /V would need ``|H|`` = -24.6 dB, which is 16 dB worse. The rise cannot come from S alone. We see two candidates in the data. First, the lock point moved: the lvt ring covers about 5:1 in a band and 3.2 GHz was read in band 3 instead of band 1, low in its band, where vreg is low, the swing small and the regulator's pass device carries a different current. Second, the path from vdd straight into the ring's frequency (see the note above on the ring following vdd) grows as the swing and the edge rate fall, and lvt PMOS can give slower edges at a given vreg. Neither was checked. The rejection at that lock point and the psj TIE with vreg held from an ideal source would separate them.

   A PTAT term raises vreg at a given vctrl as the tile heats, which moves each hot curve left by the term over 1.25 in vctrl. With the bands as picked, the cold picks need the term to be at least 15 mV between the ends (ff, 6.4 GHz) and at most 106 mV (ss, band 7 for 6.4 GHz, whose hot lock then reaches 0.25 V). The hot picks allow up to 154 mV. We then shifted each end's own sweep by the term, did the picks again and read the other end's lock (linear extrapolation past the ends, by up to 40 mV of vctrl at the largest terms). On these sweeps the bench's -12.0 mV reads -18.0 mV. Held at zero at -40 C, a term of 20 to 110 mV keeps every case inside, with 18.5 mV of margin at 40 mV, and above 110 mV ss, band 7 picked cold for 6.4 GHz reaches 0.25 V at 125 C. Held at zero at 42.5 C, 12.5 to 100 mV keeps every case inside, and 20 to 60 mV keeps at least 55 mV, because the cold curves then move right and ff, -40 C picks band 4 instead of band 3. There the ss picks made cold for 3.2 GHz set the upper end. One slope near 0.25 mV/C (40 mV over 165 C) serves every corner and both targets. At 40 mV the least margin of any case is 18.5 mV (ff, band 3 picked cold) with the term zero at -40 C and 63.3 mV with it zero at 42.5 C, and with the term centred the highest vreg that a lock needs falls from about 585 to 503 mV. range_low, range_high and band_overlap move by a few percent at one end against margins of more than 1 GHz and 100 %, and divider_margin does not move, since the saturated ring is unchanged.

   The term enters after the regulator's error amplifier, so ripple on the term reaches vreg without the regulator's rejection. From the psj bench the largest S at a lock point is 5.35 /V (ff, -40 C, 3.2 GHz). For 20 mV peak to peak at 100 MHz on vdd to add no more than 1 ps of TIE, the term's source must give -44.6 dB from vdd to vreg at 100 MHz. For 0.5 ps it must give -50.6 dB. This must hold beside the regulator's own -30 dB budget and the direct path from vdd. A term taken from the bias cell as a fraction of vdd, as the presets are, has no rejection at all. Centred at +-20 mV it would put 0.57 mV peak to peak on vreg, which is 4.9 ps by itself. The term must therefore come from a supply-independent source and be filtered. Temperature moves in milliseconds, so a pole near 100 kHz costs nothing in tracking and gives about 60 dB at 100 MHz. ``reg_error`` compares vreg with 1.25 vctrl, so the bench would have to compare with 1.25 vctrl plus the term, and that is a change to how the row is measured.

   A fine trim that keeps lock inside the window needs 2.3 % of frequency at ff, 0 % elsewhere, and 4.0 % for any pick at ff. To hold vctrl at the middle preset instead, it would need -20 to +9 % at tt, -12 to +16 % at ss and -25 to +25 % at ff, because the search leaves up to half a step (more in band 0, whose middle at ff lies far above 3.2 GHz) and the drift adds up to 21 %. A digital trim step while locked must keep the detector's windows at 32 +-1 counts and its running difference under two edges. In the loop's continuous linear response (zero at fc/6, pole at 8 fc, no sampling delay), a step of a fraction d of the frequency moves the phase at the PFD by at most 4.0 d, 3.3 d and 2.7 d reference cycles at fc = 13, 16 and 19 MHz. The running difference can already sit one edge off from the sampling, so the excursion must stay under one reference cycle, and the detector alone would then allow about 25 % at 13 MHz. It is not the limit. The phase hit at the output is. One reference cycle is 2.5 ns, so a 1 % step gives up to 100 ps at 13 MHz. To keep the hit within the 10 ps of the lock rows, a step must stay at or below 0.1 %. That gives 23 steps for the window at ff with this pick, 40 for any pick and about 500 to hold the middle preset. A band step (about 13 %) gives 1.3 ns at the PFD, so a band change while locked is ruled out.

   The logic cannot pick a band with room for the drift's direction, since it knows neither the temperature nor where it will go. The drift is far from even, though. Picked cold, the lock moves up by up to 84 mV (90 mV on the 125 C run's own sweep), and picked hot it moves down by at most 30 mV. A search centred at 0.35 V gives the two directions the same room, 100 mV less the pick's error. Centring the search lower gives that room where the drift needs it. The pick lands within half a band spacing of the preset, which is 10 to 15 mV of vctrl from the band step and the gain at lock, plus the count's +-0.5 in 32 (1.6 % of frequency, about 4 mV). A preset p (scaled by vdd/0.7 as now) must therefore keep 0.735/0.7 p + 19 mV + 90 mV under 450 mV at ff and 0.665/0.7 p - 14 mV - 30 mV over 250 mV at ss. That gives 0.31 to 0.325 V. We checked it by running the search on each end's sweep at presets from 0.30 to 0.35 V. Every preset from 0.3075 to 0.345 V keeps every case at 47.6 mV or more (ff, band 4 picked cold for 6.4 GHz, 350 mV cold and 402 mV hot), 0.305 V leaves 22 mV at ss, and 0.3475 V and above give back the -18 mV. The window is wider than the estimate only because the picks in this run do not fall at their worst. The search would need a fourth preset (presel code 3 is unused) or a lower middle preset, and the acquisition would start from it. Every lock point moves 20 to 30 mV down, where S is higher (6.3 /V at the bottom of band 0, Design review, section Review of the first closed loop, L7), so supply_jitter, reg_rejection at the new lock points and the secant-to-slope ratio that the trim relies on must be read again. The worst supply_jitter today is 3.81 ps (ss, 125 C) against 8 ps, so S could rise by a fifth with room to spare. It also keeps the 6.4 GHz lock at ff away from 0.45 V, where ``reg_error`` misses. The crossings (passives at 1.2, 0.665 V at ss) were not checked.

   We would rank them as follows:

   #. The band search at a lower preset. It needs no change to the ring or the regulator, no new path from vdd and no change to a row's measurement, and in this run it leaves 47.6 mV at every corner. Its risk is that the lock points move down, where S is higher, and that its worst-case window (0.31 to 0.325 V) is narrow, so it must be checked at the crossings.
   #. The PTAT term in the regulator. One slope of about 0.25 mV/C serves every corner and both targets with about 20 mV of margin and touches neither the ring nor the band map. It leaves ``supply_jitter`` alone only if the term has -45 dB or better at 100 MHz from a filtered, supply-independent source, and ``reg_error`` must then be read against the term. It is the fallback if the lower preset costs too much supply jitter, and the two can be combined.
   #. A continuous fine trim. It does not depend on the pick, but needs a second loop, a comparator on the filter node and a trim path that must not add to the ring's sensitivity to vdd. Its digital form needs about 40 steps of 0.1 %.
   #. The ring's temperature coefficient. Only 2 to 4 % is needed, but the one device change that met the row raised the supply jitter sevenfold for reasons not yet known.

   The control range and the regulator's gain are not open to us.

Band search from a lower middle preset
   The middle preset, which the band search counts at and the acquisition starts from, is now 0.3175 V at 0.7 V (45.36 % of vdd) instead of 0.35 V. The low and high presets for the gain counts stay at 0.27 and 0.43 V. On the curves of the CI run of c3634c0 (offline, with the bench's own pick and lock fits) every preset from 0.3075 to 0.32 V keeps every case 48.2 mV inside the control range, 0.3225 to 0.345 V keeps 47.6 mV, and from 0.3475 V ff, -40 C picks band 3 again and reads -12.0 mV. 0.3175 V lies 10 mV above the lower end of that window and 30 mV under the upper one. The RTL does not change.

   In the bias cell the leg conductances go as 1.2046 (ta), 1 (ba), 0.3881 (tb) and 0.9185 (bb), switches included, which gives 0.3857, 0.4536 and 0.6143 of vdd for presel 0, 1 and 2. With the first cut's switches and only the resistors changed (R5 893, R6 2878, R8 1135 Ohm), the presets read within 0.13 mV of their fractions at tt, 25 C but 0.79 to 1.39 mV low at ss, 125 C (the bias cell alone with the loop filter, .op, our own deck). The switches do not follow res_scale, so the resistors' corners move each level. The switches are now 15 % wider (N34 124, N35 74, N36 83 and N37 51 fins) and the legs are R5 902, R6 2879, R7 1095 and R8 1155 Ohm. Each level then sits within 0.42 mV of its fraction at tt, 25 C, within 0.95 mV at ss, 125 C and within 0.99 mV at ff, -40 C. At the other temperature ends the error reaches 1.42 mV (ff, 125 C, presel 1), and at the crossings 1.26 mV (ss with passives at 0.8, presel 2). The source is 332 to 449 Ohm at tt, 25 C (454 Ohm at 125 C) and at most 549 Ohm at ss.

   The runs (``signoff sim``, schematic) were made at 2ef1e6d for the vco bench at tt and ff and at ddf0dbd for the others. The vco bench holds hold low, so its preset legs are off and the two commits give it the same circuit. The vco figures are the worse temperature end. The crossings are compared with ``make crossings`` at 61ea1dd.

   .. list-table::
      :header-rows: 1

      * - Row
        - Bench, corner
        - 0.35 V (CI of c3634c0, crossings at 61ea1dd)
        - 0.3175 V
      * - ``band_drift``
        - vco, tt, ss, ff
        - 64.6, 64.7, -12.0 mV
        - 48.6, 49.1, 66.8 mV
      * - ``band_drift``
        - vco, crossings (ss 0.665 V -40 C, ff 0.665 V 125 C, ss passives 0.8, ff passives 1.2)
        - 80.6, 55.6, 64.8, -10.8 mV
        - 53.7, 50.0, 49.3, 95.5 mV
      * - ``supply_jitter``
        - vco, tt, ss, ff
        - 2.94, 3.75, 2.39 ps
        - 2.96, 4.62, 2.39 ps
      * - ``reg_rejection``
        - vco, tt, ss, ff
        - -35.4, -35.0, -36.5 dB
        - -35.6, -35.0, -36.6 dB
      * - ``reg_phase_margin``
        - vco, tt, ss, ff
        - 62.2, 64.3, 54.8 deg
        - 62.2, 64.3, 54.8 deg
      * - ``reg_error``
        - vco, tt, ss, ff
        - 5.74, 6.50, 6.53 mV
        - 7.48, 4.42, 6.47 mV
      * - ``bandwidth_low``, ``bandwidth_high``
        - loop_gain, tt, ss, ff
        - 16.3 to 17.5, 16.2 to 16.9, 16.8 to 18.7 MHz
        - 16.6 to 17.3, 15.7 to 17.3, 17.7 to 19.4 MHz
      * - ``phase_margin``
        - loop_gain, tt, ss, ff
        - 65.7, 65.6, 60.0 deg
        - 66.0, 65.5, 60.7 deg
      * - ``random_jitter``, ``cold_start``
        - model, tt
        - 3.49 ps, 2.06 us
        - 4.42 ps, 2.06 us
      * - ``pump_servo_settle``
        - pump, tt
        - 29.6 ns
        - 29.6 ns
      * - ``lock_typical``, ``lock_ratio_8``, ``static_phase_error``
        - loop, tt
        - 2.81, 1.76, 2.81 ps
        - 2.18, 1.07, 2.07 ps
      * - ``ref_spur``, ``loop_ripple``, ``model_agreement``
        - loop, tt
        - -95.0 dBc, 3.73 ps, 1.5 %
        - -89.6 dBc, 4.51 ps, 4.5 %
      * - ``lock_corners``, ``lock_ratio_8``, ``static_phase_error``
        - loop, ss
        - 5.29, 5.18, 5.68 ps
        - 5.32, 1.03, 5.64 ps
      * - ``ref_spur``, ``loop_ripple``, ``model_agreement``, ``model_agreement_step``
        - loop, ss
        - -71.1 dBc, 4.47 ps, 4.2 %, 9.5 %
        - -71.9 dBc, 4.47 ps, 7.5 %, 15.5 %

   Range, overlap and divider margin read as before at every corner. Where the pick moves up a band, the lock point moves 17 to 53 mV down. At tt the loop bench's N = 16 now locks in band 7 at 308.9 mV with code 18 (band 5 at 361.6 mV and code 23 before), where the ring's gain is 35.3 instead of 26.2 GHz/V. That raises the regulator's and the filter resistor's shares of the random jitter (3.52 and 2.18 ps against 2.70 and 1.67 ps), so ``random_jitter`` keeps only 0.58 ps of margin. At ff the 6.4 GHz band moves from 3 to 5 and ``bandwidth_high`` reads 19.4 MHz against 20. At ss the N = 16 acquisition starts 14.6 % under its target (3.1 % before), so the model's worst settle rises from 186 to 226 ns, the run from 295 to 345 ns and the loop bench's CPU from 1728 to 1891 s. The static phase error at ss (a stretch row) still misses, at 5.64 ps.

   ``supply_jitter_stretch`` (4 ps) now misses at ss, 125 C. There 3.2 GHz is picked in band 3 at 305.7 mV instead of band 2 at 330.4 mV, S rises from 3.41 to 3.97 /V and the TIE from 3.75 to 4.62 ps. On the same curves a preset of 0.335 to 0.345 V picks band 2 there again and keeps 47.6 mV of ``band_drift``. We tried 0.34 V on the benches' constants alone (a copy of ddf0dbd, ``signoff sim``, schematic). The vco bench at ss, 125 C read 3.75 ps, and the model bench at tt picked band 6 for N = 16 and read 3.95 ps of random jitter. That window leaves only 2.5 to 12.5 mV of preset (7.5 mV at 0.34 V) before ff, -40 C goes back to band 3 and -12 mV, though, so we kept 0.3175 V, because ``band_drift`` is a hard row and the stretch row is not. ``reg_error`` still misses, with the regulator read during its settling as before (see the Regulator's notes).

Charge pump
-----------

Off-branch buffer too weak
   A plain five-transistor amplifier with a 10 uA tail could only source its tail current, so with 20 uA of down current the off branch collapsed to 27 mV during a long up-only pulse. It was replaced by a symmetric amplifier with x8 output mirrors, which can deliver up to 64 uA each way.

Built-in offset of the servo
   Long 80 nm rvt loads in the servo amplifier left its mirror diode about 90 mV below the up gate, which put the off branch 3 to 4 mV above vctrl and gave 1.2 % mismatch at 0.45 V. The loads now run at the up sources' current per fin, with 100 kOhm degeneration, so the diode sits at the up gate and the offset is under 1.1 mV.

Undegenerated weak-inversion mirrors
   With 15 mV offsets in the worst direction the pump current fell from 20 to 7.7 uA and the mismatch reached +26 %. 70 mV of resistor degeneration on the bias diode and every sink cut the current swing to about 30 % and roughly halved the mismatch. A longer gate did not help on these models (80 nm gives no more gain than 40 nm).

Mismatch with offsets after a train of lock pulses
   A servo that balances the off branch correctly when idle reads 10 to 24 % mismatch at 10 uA with worst-direction offsets after a train of 30 ps pulses. The switching nodes carry charge from the off branch into vctrl on every pulse, in proportion to the servo's offset, and the servo cancels that charge with a steady imbalance, which a long pulse then reads as mismatch. Connecting the buffer only while exactly one of up and dn is on, and lighter switching nodes, are the next things to try. The pump bench that judges this is not built yet. Superseded by the notes that follow, from the bench that starts each case from its operating point.

Capacitors to vdd starting uncharged
   With the pump's up gate preset by ``.ic`` but vdd not, ngspice started the 1 pF hold capacitor from vdd to the gate uncharged at t = 0. When vdd came up in the first step it threw the gate to 1.19 V, the up sources were off for the whole run, and the loop slipped cycles at every corner. The settling and characterisation runs now preset the supplies too.

Servo too slow to settle from power-up
   With a 1 uA tail on a 1 pF hold capacitor the servo slewed the up gate at about 1 mV/ns. From the en-low state, where the load diode carries no current and the gate floats up to vdd, it had not reached balance 160 ns after en rose (pump bench, tt). The tail was raised to 4 uA, the loads to 64 fins with 25 kOhm so that the diode still sits at the up gate, and the hold capacitor cut to 0.25 pF, which slews at 16 mV/ns. The gate then reached balance in 30 ns but rang by 2 to 3 mV with a period of about 30 ns, because the loop holds two integrators (the hold capacitor and the off branch) and almost no loss. A 20 kOhm and 0.5 pF branch from the off branch to the buffer output damps it without taking charge from vctrl, and the gate now stays within 1 mV after 54 ns (pump bench, tt, schematic). C64 is now 0.125 pF (note on servo settling at the crossings). The hold switches leak under 1 nA, so the gate droops by about 10 uV in a 2.5 ns period, under the 0.2 mV we allow (0.4 % of the up current).

Pulsed balance far from the idle balance at the bottom of the range
   Once lock-like pulses start, the up gate moves away from the value the servo found while idle, by 25 mV at vctrl = 0.25 V within five reference periods and still moving, against under 5 mV at 0.35 and 0.45 V (pump bench, tt, no offsets). This is the mechanism of the note above without any offset: the buffer's input pair is short of headroom at 0.25 V, so the off branch jumps between the buffer's output and the servo's balance point every period. The bench's lock-like train of six periods does not reach the pulsed steady state there, so the figures at 0.25 V read a settling servo. Superseded by the notes that follow, from the bench that starts each case from its operating point.

Mismatch without offsets under pulses
   With the faster servo the currents into a held vctrl after lock-like pulses differ by +2.8 to +5.6 % between 0.35 and 0.45 V at codes 14 and 43 (pump bench, tt, schematic), against the specification's 2 %. The idle balance alone gave 1.1 % or less in the earlier block runs, so most of it comes from the pulsed steady state, as above. Superseded by the notes that follow, from the bench that starts each case from its operating point.

Offset runs read the servo's settling
   The pump bench's first run at tt gave 63 % with worst-direction offsets and 32 % over 16 seeds (schematic, no attempt at a fix yet). The group runs and the seeds start from the settled state without offsets and get only six lock-like periods, and at 0.25 V the servo does not reach its new balance in that time, so the up sources and down sinks read 1.3 and 1.7 % per mV although the servo should cancel them. These figures are therefore upper bounds set by the servo's settling, and the directions found from them are not yet trustworthy. Each offset case needs its own idle settling and a train long enough for the pulsed balance, which the bench's CPU budget does not yet allow (1360 CPU seconds at tt already).

Pulsed runs kicked by their own start (bench)
   The pulsed runs started with uic from the idle run's node voltages. ngspice can set no initial value on the devices' internal nodes, which started at 0 V, and the first step threw the up gate 22 mV above its idle value at 0.25 V. The gate then drifted back through the whole train, which is what the notes above read as a pulsed balance far from the idle one and as offset cases that do not settle. The bench now starts every run from the DC operating point of its idle state, and the gate then moves by 0.2 mV in three lock-like periods and by under 10 uV a period after that (pump bench, tt, schematic). The 5.6 % of the note above was read from such a start. The pulsed check now reads -1.8 % at 0.25 V and +1.0 % at 0.45 V, code 23.

Trap ringing in the held current (bench)
   With up or dn held and vctrl held by a source, the current into vctrl alternated by 2.3 uA from step to step under trap, and the same case read up to 0.25 % apart depending on the other copies in its deck, which set the steps. The quasi-static readings use gear, which gives the same case within 0.03 %.

Worst-direction offsets at the bottom of the range
   With every device at 15 mV in the direction that lowers the mismatch, the pump reads -10.9 % at 0.25 V and code 43, against -4.8 % at code 14 and under 3 % at 0.35 and 0.45 V (pump bench, tt, schematic, quasi-static). The bias cell's and the diode's offsets raise the current by 1.7 times, to 54 uA at code 43, and at vctrl = 0.25 V the down sinks, their degeneration and the steering switch then have too little headroom, so the sinks' output conductance grows and the servo's small offset between the off branch and vctrl shows up as mismatch. The signs come from single-device sensitivities at code 14, where the servo pair (0.035 % per mV), the up steering pair (0.029 and 0.020 % per mV) and the servo loads dominate. No design attempt has been made against it yet. Superseded by the notes that follow, from the bench that starts each case from its operating point.

No idle operating point at ff
   At ff, -40 C, ngspice found no DC operating point of the pump in idle, from the power-up's end state or from nothing, after gmin and source stepping (pump bench, ff, code 14 at 0.35 V). The singular-matrix warnings named the internal nodes of the half-size dummies, whose drain and source are one net. Two changes to the bench got it through. Every deck now sets ``rshunt=1e10``, which adds at most 74 pA at any node, and each quasi-static case runs in a deck of its own, because two or more copies side by side still found no operating point although each copy alone did (a single copy is also cheaper, 0.6 s at tt against 3.8 s for four). The pulsed runs then stopped on "timestep too small" a few edges into the train at 10 ps steps and run through at 5 ps. About one held run in a hundred still stops at the ref edge, and which one depends on the steps, so a held run that stops that way is repeated once at 5 ps steps. The whole bench then runs at ff (pump bench, ff, 392 CPU s).

Pulsed mismatch at the bottom of the range at ff
   The first full run at ff reads -7.1 % in the pulsed check at 0.25 V, code 23 (up 19.4 uA, down 20.8 uA), against 0.11 % quasi-static at the same point and under 0.5 % pulsed at 0.35 and 0.45 V (pump bench, ff, schematic). The up gate is still over the train, so this is not the servo settling. The widened up pulse delivers 1.4 uA less than the held up current, so charge is lost around the up pulse's edges rather than in its steady part. The off-branch buffer is the cause. Its tail node sits at 12 mV in idle at 0.25 V, so the tail device is deep in triode, and during the widened up pulse the buffer cannot hold the off branch against the down sinks. voff falls from 246 to 109 mV and ndn from 235 to 102 mV, and when dn turns on for the reset, ndn is recharged from vctrl (a rerun of the pulsed deck with the buffer nodes saved, ff). The buffer's input pair N47 and N48 is now lvt, which lifts the tail node to 54 mV and holds voff at 213 mV through the same pulse, and the pulsed deck then reads -1.3 % (ff, same deck).

Worst-direction offsets after the bench change
   With one quasi-static case a deck and 1 ps first steps, the code-14 sensitivities of a few bias devices came out with the other sign, and the worst-direction set now raises the current at code 43 to 58 uA. The row then reads -14.6 % at 0.25 V, code 43 (up 50.5 uA, down 58.5 uA) against the 10.9 % of the note above (pump bench, tt, schematic). The down current is the larger one because the servo's offset leaves the off branch below vctrl, and the sinks, short of headroom at that current, take more current from the higher node. The sign choice is fragile for devices whose code-14 sensitivity is near zero but which move the current a lot, so the reading can jump between cell versions. We tried to give the sinks more headroom at 0.25 V. The first three figures below come from that one case rerun with the same offsets and the changed cell (tt, schematic), the last from the whole bench.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figure at tt
        - Result
      * - 1
        - Down steering pair N34 and N35 from 12 to 24 fins, dummy N36 from 6 to 12
        - -10.7 % (same offsets)
        - Still over 10 %, not run further
      * - 2
        - Attempt 1, and the down code switches N6 to N16 at a fin a unit instead of a fin for two units
        - -9.2 % (same offsets), whole bench 5.3 % (its own signs, 0.25 V, code 43)
        - pump_mismatch_offsets met, but the pulsed check at 0.25 V, code 23 went from -1.8 to -3.0 %, so pump_mismatch missed (2 %). Not kept.
      * - 3
        - Attempt 2 with lvt steering switches
        - -8.5 % (same offsets)
        - Not run further, since rvt was chosen for its leakage at 125 C and the wider switches of attempt 2 already broke the pulsed check
      * - 4
        - Attempt 2 with 48-fin steering switches
        - -7.6 % (same offsets)
        - Not run further, for the same reason as attempt 3
      * - 5
        - Off-branch buffer input pair N47 and N48 lvt instead of rvt (the fix of the ff note above), switches unchanged
        - whole bench 5.1 % (its own signs, 0.25 V, code 43)
        - 5.1, 6.5 and 5.4 % at tt, ss and ff, and pump_mismatch reads 1.39, 1.98 and 1.31 %. Kept.

   More headroom for the sinks reduces the offsets figure, but every switch we widened adds capacitance on ndn, and the widened pulses at 0.25 V then lose more charge (see the ff note above). Attempt 5 meets the row, but note that the bench chose a different sign set for it, whose worst case at code 43 draws 35 uA instead of 58 uA. Part of the gain therefore comes from the sign choice and not from the cell, and the row should be read again once the signs are chosen at the point where they matter (0.25 V, code 43) or both signs of the large current-moving devices are tried.

Supply ripple through the off branch (open)
   While up and dn are idle, the off branch carries the up current into the down current and nothing else holds it, so any difference between the two at 100 MHz integrates on its few femtofarads. In the locked loop at tt with 20 mV peak to peak at 100 MHz on vdd, voff swings 14 mV at 100 MHz, and nup and ndn follow it. Every lock pulse switches nup and ndn over to vctrl and shares that error into the filter. The result is 0.38 mV at 100 MHz on vctrl, 7.2 ps TIE at clk_buf and 8.4 ps at clkout, against 0.08 mV and 2.7 ps with cp_en held low. Rippling the supply of one block at a time gives 0.27 mV on vctrl from the bias cell (its reference follows vdd), 0.16 mV from the pump itself (the up sources' drain voltage follows vdd), and 0.06 mV from the PFD and the dividers together. With 0.3 pF on voff the servo brought the off branch back only slowly and under-damped, in swings of about 60 ns, and the loop lost lock in the run, so that was dropped. The pump's own share is still open.

   With C24 in the bias cell (Bias cell notes) we ran the loop bench's ripple deck at tt again offline with the ripple on one block's supply at a time (8fc946d, schematic, transistors):

   .. list-table::
      :header-rows: 1

      * - Ripple on
        - vctrl at 100 MHz
        - vreg at 100 MHz
        - TIE at clk_buf
      * - every block (the bench's run)
        - 0.141 mV
        - 0.176 mV
        - 3.9 ps
      * - the pump alone
        - 0.055 mV
        - 0.070 mV
        - 1.6 ps
      * - the bias cell alone
        - 0.008 mV
        - 0.001 mV
        - 1.2 ps
      * - the PFD, filter, regulator, ring, buffer and dividers
        - 0.092 mV
        - 0.104 mV
        - 3.0 ps
      * - the regulator alone
        - 0.043 mV
        - 0.102 mV
        - 1.9 ps

   The blocks' 100 MHz components on vctrl add up to the whole within 8 %. About 1.1 ps of each TIE is the lock's own wander over the window, which is there with almost no ripple at all. The pump's own share is the largest of any single block on vctrl, but it is less than half of the whole, and with it gone vctrl would carry about 0.1 mV at tt. loop_ripple is met at every corner (3.9, 5.3 and 4.4 ps at tt, ss and ff), so no change to gyrel_cp was made for it, and the pump's share is still open.

   To find where the pump's share comes from we built a block deck: the pump, its bias cell and the PFD, vctrl held at 0.35 V by a source, code 23, ref and fb at 400 MHz on the same edges so that the PFD makes lock-like pulses, and 20 mV peak to peak of 100 MHz on the supply of chosen blocks from 3 ns. It reads the 100 MHz component of the current into vctrl from 13 to 43 ns, starting from the pump bench's idle operating point (tt, our own deck, about 20 s a run). The filter's impedance at 100 MHz is 2.92 kOhm, so 13.4 nA stands for about 0.039 mV on vctrl, and the same deck with the filter in place of the source read 0.038 mV. Against the loop bench's own deck with the ripple on one block at a time (lock_n16 of the loop bench at tt at 54d85dd, run offline), the block deck gives 0.049 mV for the pump alone (loop 0.057 mV) and 0.020 mV for the bias cell alone (loop 0.020 mV).

   The pump's supply was then split by device group, with the ripple on one group at a time:

   .. list-table::
      :header-rows: 1

      * - Ripple on
        - Current into vctrl at 100 MHz
        - Phase against vdd
      * - the pump and the bias cell
        - 13.4 nA
        - 117 deg
      * - the pump alone
        - 16.7 nA
        - 95 deg
      * - the bias cell alone
        - 7.0 nA
        - -137 deg
      * - the buffer's loads (N49 to N52, N56's well)
        - 6.9 nA
        - 92 deg
      * - the wells of the vctrl switches (N31 to N33)
        - 6.0 nA
        - 96 deg
      * - the up sources and their hold capacitor C1
        - 5.9 nA
        - 85 deg
      * - the servo's loads and switches
        - 2.8 nA
        - -134 deg
      * - the code switches and the logic
        - 0.8 and 0.4 nA
        - 175 and -44 deg

   With cp_en low, so that nothing switches, the buffer's loads still give 6.9 nA and the switches' wells 6.0 nA, both at 90 degrees. These two parts are not the off branch at all. They are capacitance from a node that follows vdd into vctrl: N47's gate-drain capacitance (about 1.1 fF), whose drain sits on a diode load from vdd, and the junctions of N31 and the dummy N33, whose p+ drains on vctrl sit in an n-well at vdd (about 0.95 fF). The off branch carries the rest, the up sources' drain (5.9 nA) and the servo, and the bias cell's reference adds its own share through the same branch at nearly the opposite phase.

   Attempts 1 and 2 are the two recorded before, 0.3 pF on voff (above) and C24 on vref (Bias cell). The ones below were first run in the block deck with the ripple on the pump and the bias cell (tt, 13.4 nA before).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Block deck
        - Result
      * - 3
        - C24 = 0.05 pF on vref again
        - 17.2 nA at tt, 21.3 nA at ss (28.9), 15.5 nA at ff (12.9)
        - Not kept (Bias cell)
      * - 4
        - 25 or 50 fF from the up gate vgp to vss, to make the up sources' Vsg fall as vdd rises
        - the up sources' share 20.2 and 35.0 nA (5.9)
        - Dropped. The sign is wrong: the drain effect is cancelled only by a gate that moves more than vdd, and a capacitor to vss makes it move less
      * - 5
        - R11 at 10 kOhm
        - 14.5 nA
        - Dropped
      * - 6
        - N47 and N48 at 48 fins
        - 10.7 nA
        - Not run further, since the fins hold the buffer's tail out of triode at 0.25 V (note on pulsed mismatch at ff)
      * - 7
        - N47's gate through 25 kOhm, with 0.4 pF to vss (10 ns), b9558b1 with C66 at 0.4 pF
        - 7.8 nA, the pump alone 9.7 nA, the bias cell alone 6.5 nA
        - Not kept (below)
      * - 8
        - The same with 0.1 pF (2.5 ns), b9558b1
        - 8.2 nA, the pump alone 11.6 nA, the bias cell alone 6.8 nA
        - Not kept (below)

   100 kOhm with 0.1 pF reads the same as attempt 7 in the block deck (7.9 nA). The filter costs the pump gain on short pulses, because the buffer no longer follows vctrl's steps across R1, so the off branch is left behind and the switching nodes share charge into it at every edge. With fb 50 ps late and the filter in place of the held source, the net current into vctrl was 288.5 nA without the filter, 274.4 nA with 10 ns and 285.6 nA with 2.5 ns (block deck, tt). At ss and ff, attempt 7 takes the pump and the bias cell from 28.9 to 23.4 nA and from 12.9 to 6.4 nA. The pump bench's power-up starts the filter node at the held vctrl, which it holds while en is low. Every other bench starts the pump from an operating point.

   The pump bench (``signoff sim``, schematic) gave the figures below. Before is 54d85dd, run at tt in this checkout and elsewhere in a clone of the same commit, on the same day.

   .. list-table::
      :header-rows: 1

      * - Run
        - pump_servo_settle, before, 7, 8
        - pump_mismatch
        - pump_mismatch_offsets
        - pump_mismatch_seeded
        - CPU s
      * - tt
        - 29.6, 29.4, 29.4 ns
        - 1.46, 1.46, 1.46 %
        - 5.13, 8.37, 8.36 %
        - 0.78, 0.70, 0.70 %
        - 114, 106, 106
      * - ss
        - 27.3, 27.3, 27.2 ns
        - 1.90, 1.90, 1.90 %
        - 6.52, 8.46, 8.45 %
        - 0.89, 0.89, 0.88 %
        - 97, 98, 98
      * - ff
        - 26.2, 26.2, 26.2 ns
        - 1.44, 1.44, 1.44 %
        - 5.49, 5.13, 5.13 %
        - 1.04, 1.03, 1.03 %
        - 121, 126, 138
      * - ss, 0.665 V, -40 C
        - 55.5, 55.3, 55.3 ns
        - 2.442, 2.447, 2.451 %
        - 10.3, 7.95, 9.02 %
        - 0.86, 0.87, 0.87 %
        - 219, 218, 234
      * - ff, 0.665 V, 125 C
        - 15.0, 15.0, 15.0 ns
        - 1.06, 1.06, 1.06 %
        - 7.24, 7.51, 7.59 %
        - 1.00, 0.99, 0.99 %
        - 143, 111, 116
      * - ss, passives 0.8, 125 C
        - 15.2, 15.2, 15.2 ns
        - 1.64, 1.65, 1.65 %
        - 8.46, 8.87, 15.9 %
        - 1.07, 0.94, 0.94 %
        - 109, 103, 109
      * - ff, passives 1.2, -40 C
        - 46.2, 46.2, 46.0 ns
        - 1.46, 1.46, 1.46 %
        - 9.62, 8.70, 8.71 %
        - 1.08, 1.03, 1.04 %
        - 141, 138, 119

   Attempt 8 fails ``pump_mismatch_offsets`` at ss with passives at 0.8 (15.9 %, limit 10). The worst-direction set that the bench picked there draws 55 uA at 0.25 V, code 43, the case of the note on worst-direction offsets after the bench change. The reason is the bench's held read more than the cell. When up or dn is held, the buffer takes over the off branch and N47's tail swings, which kicks charge into the gate through its capacitance. Without the filter that charge reaches vctrl within the edge, before the read from 0.8 ns. With it the charge comes back through the filter's resistor (R12 in b9558b1, since given to the off switches' gate resistor) with the filter's time constant, so part of it falls into the read window as a current that grows with the pump's current. The nominal case at 0.25 V, code 14 moved from +0.02 to +0.09 % (tt). At ss with passives at 0.8 the bias cell's N13, which moves the whole current, read +0.0070 % per mV before and +0.0000 with attempt 8, and six other devices changed sign. At the slow, cold crossing ``pump_mismatch`` also reads 0.005 and 0.009 % higher, the widened pulse's share of the same charge. Over the seven runs the bench took 944, 900 and 920 CPU s, which is within the spread of the held retries. Attempt 8 was not run again with the held read that now starts at 1.4 ns (note on the held current read inside its ringing), so whether the row still misses with it is not known.

   The loop bench at tt (``signoff sim``, schematic, transistors) gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before (54d85dd)
        - Attempt 7
        - Attempt 8
      * - ripple_vctrl_mv
        - 0.144
        - 0.110
        - 0.113
      * - ripple_vreg_mv
        - 0.201
        - 0.153
        - 0.166
      * - ripple_tie_pp_ps
        - 3.85
        - 3.33
        - 3.47
      * - ripple_tie_clkout_pp_ps
        - 4.47
        - 3.94
        - 4.06
      * - lock_error_ps
        - 3.588
        - 3.577
        - 3.589
      * - n8_lock_error_ps
        - 2.23
        - 2.21
        - 2.23
      * - half_ref_spur_dbc, N = 16 and 8
        - -106.7, -109.3
        - -106.2, -110.6
        - -107.6, -109.4
      * - spur_dbc
        - -85.0
        - -82.1
        - -84.3
      * - model_bw_error_pct
        - 5.0
        - 3.3
        - 2.2
      * - step_error_pct (stretch)
        - 20.7
        - 22.8
        - 21.5
      * - static_error_ps (stretch)
        - 3.63
        - 3.70
        - 3.64
      * - n8_fit_scale
        - 1.053
        - 0.968
        - 1.023

   With the ripple on one block at a time in the loop bench's deck of each run (offline), the pump alone gives 0.057, 0.030 and 0.036 mV on vctrl and 0.89, 0.48 and 0.57 ps at clk_buf, and the bias cell alone 0.020, 0.017 and 0.017 mV. Attempt 7 slows the loop's small-signal response (n8_fit_scale) and worsens the step agreement, the static error and the sidebands at N = 16. Attempt 8 keeps most of the gain, but it still worsens the step agreement and breaks the worst-direction row. Neither was kept, and b9558b1 was taken out again.

   The path is therefore out of reach within the pump's bias, off branch, buffer and servo. The best figures measured are 0.110 mV and 3.33 ps at tt (attempt 7) and 0.113 mV and 3.47 ps (attempt 8), against 0.144 mV and 3.85 ps. Most of the pump's own share (12.9 of 16.7 nA in the block deck) is capacitance into vctrl from nodes that follow vdd, not the off branch. Cutting the buffer's part without a filter needs N47's drain on a node that vss sets, such as a folded stage with its cascodes biased from vss, and the present buffer has no headroom for that at 0.665 V with vctrl at 0.45 V. The switches' part needs the wells of N31 and N33 on a quiet supply. The off branch's parts (the up sources' drain, the servo and the bias cell) partly cancel each other at tt, so taking out one of them alone, as C24 does, raises the total.

Servo settling at the crossings
   ``make crossings`` at 6cae8d5 read ``pump_servo_settle`` as 109 ns, the whole idle record, at ff, -40 C with res_scale and cap_scale at 1.2 (pump bench, schematic). The bench could not tell the settled value, because the up gate still moved 0.42 mV over the record's last fifth against the 0.2 mV allowed. In the raw file the gate slews down from near vdd, undershoots its final level by 18 mV at 38 ns after en and then creeps back. It stays within 1 mV of its value at 110 ns only from 77 ns after en, against the 80 ns preset wait, and it is still rising there. The run at ss, 0.665 V, -40 C shows the same shape more slowly, with an undershoot of 19 mV at 48 ns, 1 mV from its value at 110 ns only from 87 ns, and 1.0 mV of movement over the last fifth. At the corners it settles in 42 to 60 ns.

   The undershoot and the creep come from the damping branch (R11 and C64 from the off branch to the buffer's output), not from a slow pole of the amplifier. While the up gate slews down from vdd, the up sources are off and the sinks pull the off branch down to 20 to 70 mV, so C64 discharges towards it through R11. At tt the branch's inner node is at 98 mV 20 ns into the run, against vctrl at 350 mV. Once the gate reaches balance, the servo holds the off branch at vctrl, and C64 has to be charged back through R11 by an up current larger than the down current, about 10 uA at first. The gate therefore goes 15 to 20 mV past its balance and creeps back with R11 C64, which is 10 ns at tt and 14.4 ns with both passives at 1.2. Both failing runs have passives at 1.2 (the ss crossing carries the ss corner's passives). The slew itself takes about 20 ns at tt and 45 ns at ss, -40 C, where the servo's tail node sits at 32 mV and the gate moves about 6 mV/ns (idle runs of the pump bench at 6293f40, schematic).

   The en-low preset cannot start the gate near balance from power-up, because with en low the bias cell is off and the servo's load diode, which carries no current, floats to vdd. We also tried keeping the preset and the buffer's switch closed for a while after en rises (100 kOhm and 0.1 pF delaying en to the preset switch and to hold, our own deck from the bench's idle run, tt). It does not work. The buffer's output and its switch both drop under the full down current, so the off branch sits 35 to 50 mV below vctrl, the servo's diode starves and the gate stays above 650 mV. The run stopped on its timestep at 8.5 ns, and the idea was dropped.

   Before changing the cell we ran the idle power-up alone with the damping branch edited in a copy of the netlist (our own deck from the bench's idle run at code 23 and 0.35 V, 110 ns, settling read as the bench reads it).

   .. list-table::
      :header-rows: 1

      * - R11, C64
        - tt
        - ss
        - ff
        - ss, -40 C
        - ff, -40 C, passives 1.2
      * - 20 kOhm, 0.5 pF (as landed)
        - 54.2 ns
        - 60.5 ns
        - 42.1 ns
        - not settled
        - not settled
      * - 28 kOhm, 0.25 pF
        - 42.8 ns
        -
        -
        - not settled
        - 63.0 ns
      * - 14 kOhm, 0.25 pF
        - 34.6 ns
        - 34.0 ns
        - 29.9 ns
        - 62.5 ns
        - 53.0 ns
      * - 20 kOhm, 0.25 pF
        - 38.6 ns
        - 40.5 ns
        - 32.3 ns
        - 67.8 ns
        - 58.0 ns
      * - 40 kOhm, 0.125 pF
        - 35.0 ns
        - 36.3 ns
        - 30.4 ns
        - 62.4 ns
        - 52.6 ns
      * - 20 kOhm, 0.125 pF
        - 29.6 ns
        - 27.3 ns
        - 26.2 ns
        - 55.4 ns
        - 46.2 ns

   The time constant of the branch sets the tail, so C64 is the lever. R11 sets the loop's damping near its crossover, which we checked with 2 fC into the off branch (1 uA for 2 ns) from the settled state. With R11 at 20 kOhm the response rings out within about 6 ns whatever C64 is, the first swing back reading 0.6 mV at tt with 0.125 pF against 0.4 mV with 0.5 pF. With 40 kOhm and 0.125 pF it still swung by 0.17 mV 8 ns after the charge at ff, -40 C with passives at 1.2, so R11 stays. An lvt input pair for the servo (N38, N39) speeds the slew at ss, -40 C, where the rvt pair leaves its tail at 32 mV, and gave 59.0 ns there with 28 kOhm and 0.25 pF. It was not pursued, because C64 alone meets the row and the input-flavour fault patches that pair.

   Attempt 1 took C64 from 0.5 to 0.125 pF and left R11 at 20 kOhm (pump bench, ``signoff sim``, schematic, the cell of this change on the bench of 4f68102).

   .. list-table::
      :header-rows: 1

      * - Run
        - pump_servo_settle
        - pump_mismatch
        - offsets
        - seeded
      * - tt
        - 29.6 ns (54.2)
        - 1.46 % (1.39)
        - 5.13 % (5.14)
        - 0.78 % (0.80)
      * - ss
        - 27.3 ns (60.5)
        - 1.90 % (1.98)
        - 6.52 % (6.52)
        - 0.89 % (0.87)
      * - ff
        - 26.2 ns (42.1)
        - 1.44 % (1.31)
        - 5.49 % (5.36)
        - 1.04 % (0.99)
      * - ff, -40 C, passives 1.2
        - 46.2 ns (109)
        - 1.46 % (1.59)
        - 9.62 % (9.67)
        - 1.08 % (1.05)
      * - ss, 0.665 V, -40 C
        - 55.5 ns (109)
        - 2.44 % (2.32)
        - 10.3 % (not measured)
        - 0.86 % (not measured)

   The figures in brackets are from the cell and bench of 6293f40. The pulsed check now lets the up gate swing by up to 80 uV over the train at 0.25 V before it settles (45 uV before, ff), and the gate still moves 30 uV a period at the end of the train at ff, against 12 uV before and 100 uV allowed. The offsets figure at ss, -40 C is the bench's sign choice and not the cell (next note but one). The loop bench at tt with this cell reads 3.60 ps for ``lock_error_ps``, 1.87 ps for ``n8_lock_error_ps``, 3.56 ps for ``static_error_ps``, 3.93 ps for ``ripple_tie_pp_ps`` and -88.4 dBc for ``spur_dbc``, against 3.56, 1.84, 3.51 and 4.00 ps and -88.1 dBc in the README's run (``signoff sim``, schematic). The loop bench was not run at ss or ff. The pump servo fault still fails ``pump_mismatch`` at ss with this cell (7.89 %). We kept attempt 1.

   A capacitor on vref, as proposed in the bias cell's note on supply ripple, would undo this. With en low the divider is off and vref sits at vdd, so when en rises the pump's reference starts at twice its current and decays with the divider's time constant, 20 ns with 0.1 pF and 29 ns with both passives at 1.2, and the servo has to follow it. With 0.1 pF from vref to vss added to a copy of the netlist and the cell of attempt 1, the idle run settles in 71 ns at tt, 111 ns at ss, 46 ns at ff, 96 ns at ss, -40 C and 83 ns at ff, -40 C with passives at 1.2 (our own deck, 300 ns record). vref would have to start near vdd/2 when en rises, in the bias cell itself and not only in the benches.

Pulsed mismatch at ss, 0.665 V, -40 C
   The 2.32 % of the crossing's ``pump_mismatch`` is the pulsed check at 0.45 V, code 23 (up 12.64 uA, down 12.35 uA), against -0.18 % held at the same point (pump bench, ss, 0.665 V, -40 C, schematic, 6293f40). It is the pump at low supply and not the servo settling. Every pulsed run starts from the DC operating point of its idle state, where the servo is balanced by construction, so the power-up does not enter it, and the up gate moved 0.3 mV over the train and less than 1 uV a period at its end. The widened up pulse delivers 1.6 % more than the held up current (12.45 uA) and the widened down pulse 0.9 % less than the held down current (12.47 uA), so the charge is gained at the pulses' edges, where the switches inject or take it, and not in the steady currents. At 0.45 V the up side has 0.215 V of headroom. Attempt 1 above leaves it at 2.44 %, and the ss corner, at 125 C, reads 1.90 %.

   We split the current into vctrl by device, with 0 V sources in series with N31, N34, both vctrl dummies and the buffer's and servo's inputs on vctrl (our own copy of the crossing's pulsed deck at 0.45 V, 54d85dd). The inputs and dummies return within each period what they take. The steering switches themselves deliver more than the held current during their own widened pulse, N31 1.2 % more in the widened up period and N34 1.7 % more in the widened down period. When a pulse starts, nup rises by about 20 mV before the incoming switch conducts (the sink pulls ndn down by about 30 mV). Both gates have to cross nup minus a threshold, about 120 mV above ground for the up pair and close to vdd for the down pair, so the outgoing switch stops conducting first. A widened pulse passes all of that charge into vctrl, and a lock-like pulse hands part of it back to the off branch at its reset. A second effect works against the down pulse at 0.45 V. While the widened down pulse is on, the buffer sinks the up current through its switch (N55, N56) and the off branch rises to 493 mV. nup follows it 40 mV up through the off switch, which is in triode there, and gives 0.33 fC into vctrl when up turns on for the reset. At 0.25 V the down pair is in triode instead and the widened up period loses charge the same way through ndn (-1.59 %).

   Every attempt below was first run in our own copies of the crossing's three pulsed decks with the cell edited (schematic, cell of 54d85dd), and the figures are the pulsed mismatch at 0.25, 0.35 and 0.45 V, code 23. The cell of 54d85dd reads -1.59, +1.02 and +2.44 %.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Pulsed mismatch
        - Result
      * - 2
        - Steering switches' sizes and flavour. N31 to N33 at 12, 12 and 6 fins (the best of the sizes) or 8, 8 and 4, N31 alone at 8 fins with N33 at 4, the down pair at 8, 8 and 4 fins, all six lvt, the off switches N32 and N35 lvt.
        - -1.55, +0.75, +2.12 %. N31 to N33 at 8, 8 and 4 fins +1.70 % at 0.45 V. N31 at 8 fins -4.41, -1.63, +0.79 %. Down pair +2.47 % at 0.45 V. All lvt -1.31, +0.76, +2.42 %. Off switches lvt -5.99, +2.25, +7.34 %, since the pair's drops then differ and nup jumps at every edge.
        - A weaker vctrl switch only shifts every point, and narrower pairs take headroom from the larger codes, which we did not check further. Not kept.
      * - 3
        - Dummies. N33 at 16 fins, removed, or gated by upb, N36 removed or at 12 fins, and dummies on the switching nodes themselves, a 16-fin pfet on nup gated by upb and a 12-fin nfet on ndn gated by dnb.
        - The vctrl dummies move 0.45 V by under 0.1 %. The nup dummy -2.73, -0.36, +1.31 %, the ndn dummy -2.31, +0.10, +1.55 %, both -3.09, -0.83, +0.86 %.
        - Dummies shift all three points the same way and leave the spread of 4 %. Not kept.
      * - 4
        - The off switches' gates (N32, N35) through 40 kOhm (R12, R13), so that each off switch turns about 15 ps after the vctrl switch and the pair makes before it breaks when a pulse starts.
        - -1.30, +0.74, +1.73 % in the decks, with the resistors not scaled by res_scale (1.2 here). 20 kOhm gave -1.53, +0.83, +1.99 % and 80 kOhm -0.83, +0.59, +1.52 %.
        - Kept with 40 kOhm, see below.

   A wider buffer switch (N55, N56 at 16 fins instead of 4) holds the off branch nearer vctrl and gives -0.65, +0.57, +1.09 % in the same decks. It is part of the off branch and was not changed here.

   Attempt 4 went into the cell as R12 and R13, 40 kOhm times res_scale (4a36c75). The whole bench at the crossing reads -1.18, +0.71 and +1.66 % in the pulsed check, and the held check reads 0.15 %. Its idle sweeps of codes 14 and 43 first found no operating point on the way down to 0.25 V, with the same DC circuit but two more nodes, and they converge directly with the held decks' 1 GOhm shunt, which the sweeps now carry too. The pump bench then reads as follows (``signoff sim``, schematic, 4a36c75, with the held read of the note on the held current above). The figures in brackets are from the CI of a38928b for the corners and from attempt 1 for the crossings.

   .. list-table::
      :header-rows: 1

      * - Run
        - pump_mismatch
        - offsets
        - seeded
        - pump_servo_settle
        - CPU
      * - tt
        - 1.17 % (1.46)
        - 5.83 % (5.13)
        - 0.95 % (0.78)
        - 29.6 ns (29.6)
        - 109 s
      * - ss
        - 1.28 % (1.90)
        - 5.25 % (6.52)
        - 1.02 % (0.89)
        - 27.2 ns (27.3)
        - 100 s
      * - ff
        - 1.20 % (1.44)
        - 4.27 % (5.49)
        - 1.16 % (1.04)
        - 26.1 ns (26.2)
        - 122 s
      * - ss, 0.665 V, -40 C
        - 1.66 % (2.44)
        - 5.16 % (10.3)
        - 1.03 % (0.86)
        - 55.4 ns (55.5)
        - 221 s
      * - ff, 0.665 V, 125 C
        - 1.13 %
        - 6.30 %
        - 1.24 %
        - 15.0 ns
        - 118 s
      * - ss, passives 0.8, 125 C
        - 1.14 %
        - 8.43 %
        - 1.25 %
        - 15.3 ns
        - 129 s
      * - ff, passives 1.2, -40 C
        - 0.68 % (1.46)
        - 5.70 % (9.62)
        - 1.13 % (1.08)
        - 46.2 ns (46.2)
        - 140 s

   The pulsed check reads -1.17, -0.03 and +0.90 % at tt, -1.28, +0.14 and +1.18 % at ss, and -0.94, -0.36 and -1.20 % at ff (0.25, 0.35 and 0.45 V). The offsets and seeded figures moved mostly with the new held read, and the worst offsets case is -8.43 % at 0.25 V, code 43 with passives at 0.8. The pump servo fault (``tests/faults/pump_servo_input_flavour.patch`` on a copy) still fails ``pump_mismatch`` at ss with this cell, at 7.80 %. The loop bench at tt with this cell reads 2.81 ps for ``lock_error_ps``, 1.76 ps for ``n8_lock_error_ps``, 3.73 ps for ``ripple_tie_pp_ps``, -105.6 and -113.1 dBc at half the reference and 2.33 % for ``model_agreement``, against 3.59, 2.23 and 3.85 ps, -106.7 and -109.3 dBc and 5.0 % in the CI of a38928b (``signoff sim``, schematic, 4a36c75, 1088 CPU-s). The stretch rows read 2.81 ps for ``static_phase_error`` (at most 3 ps) and 20.0 % for ``model_agreement_step`` (at most 20 %). The loop bench was not run at ss or ff. The model bench at tt, which measures the pump's currents on the same cell, reads 16.01 and 16.89 MHz, 65.7 deg, 3.50 ps and 2.055 us as before (``signoff sim``, schematic, 4a36c75, 200 CPU-s). We kept attempt 4.
Pump bench stopped at ss, -40 C
   In the same run 12 of the 36 worst-sign decks and 19 of the seeded decks stopped on "timestep too small" at 0.2 ns steps and were run again at 5 ps. seed_48 stopped again, at its first time point ("Transient op failed, timestep too small", trouble with node en). The bench allows one retry, so it stopped there, and the offsets and seeded rows are not measured at this crossing. At ff, -40 C about one held run in a hundred needs the retry.

   seed_48 and seed_49, the two held decks of seed 97 at 0.25 V, have no operating point from the nominal idle state that the bench gives them as .nodeset. Newton, both gmin steppings, source stepping and the transient op all fail, and 50 of the 240 held decks of that run needed gmin stepping (our own decks from the bench's, operating point alone). The nodeset is not far off (within 44 mV at every node of the solution found otherwise), and without it 64 of the 240 decks fail. We take the cause to be the nodes that only leakage holds, such as the PFD's stacks in reset, which are weak at ss and -40 C against the 10 GOhm shunt. With a 1 GOhm shunt, which defines them, every held operating point converged, 234 of them directly and 6 after source stepping, so the held decks now carry it. It adds at most 0.67 nA at a node, which shows in the end codes' figure (0.58 to 0.89 % at tt, at code 1) and moves the held figure at the trimmed codes by 0.01 to 0.04 % (tt, ss and ff, 7189f92 against 6293f40). The first run with C64 at 0.125 pF then showed that the DC sweeps that give the idle states start from idle runs that end unsettled (code 1 ended 18 mV below balance with the off branch 130 mV low), and with C64 at 0.125 pF sweep_1 found no operating point. The sweeps now start from the middle code's settled run, with only each code's own bit nodes from its own run (4f68102).

   The runs that stop partway stop at the PFD's up edge, 0.345 ns into the run, after ngspice has taken a step of 11 ps across it. From there every Newton iterate is NaN at any smaller step, and ngspice names en only because it is the first node it checks after the supplies (``set ngdebug``). The same runs stop at the down edge in decks with dn on. trtol = 3, or 1, runs every one of them through at 0.2 ns steps. Of the 49 runs of our set that stopped, KLU, pivrel = 0.01 or a first step of 0.1 ps still stopped 31 to 46, and 20 ps steps one. trtol = 3 on every held run costs about 21 % more iterations at tt (sample of 57 held decks), so a held run that stops partway is now repeated once with trtol = 3 instead of 5 ps steps, a run without an operating point is never repeated, and the bench prints ``held_retries`` (7189f92). With the cell of 6293f40 the crossing then runs through with 95 retries out of 286 held decks, and the corners take 0 (tt, ss) and 2 (ff).

   The worst-direction row is not trustworthy at this crossing yet. The held current there still moves by about 2 % in the read window from 0.8 to 1.4 ns, which the steps of 100 to 200 ps sample with four points, so the same deck reads up to 0.44 % apart with trtol at 7, 3 or 1 (median 0.03 to 0.09 %). A sensitivity whose device case and nominal case were integrated differently carries that error, and with a third of the decks repeated, many devices with near-zero sensitivity change sign from run to run. Three runs gave 7.47 % and 6.06 % (the cell of 6293f40, before and after the sweeps' start changed) and 10.3 % (attempt 1). With the sign sets held fixed, C64 moves the figure by under 0.01 % (6.37 % and 10.30 % for the two sets with either C64, our own decks from the bench's worst decks, trtol = 3). The sign set of 10.3 % draws about 6 uA at code 43 in its down case, against 16 uA for the other. The read window or the step in it has to change before this row can be judged at the crossing, and the sign choice is still the fragile point that the note on worst-direction offsets after the bench change describes.

Held current read inside its ringing (bench)
   After the PFD's edge the held current rings with a period of about 0.3 ns and decays with a time constant of about 0.4 ns. We reran held decks of the crossing at 10 ps steps to 4 ns (our own decks from the pump bench at ss, 0.665 V, -40 C, 54d85dd). The up current at 0.45 V, code 23 was still 1.5 % off its later value at 0.8 ns and 0.2 % off at 1.4 ns (0.12 % at tt), and after 1.4 ns it only follows the hold capacitor's droop of about 0.04 % a ns. The old window from 0.8 to 1.4 ns, at 0.2 ns steps, sampled the ringing with four points, which is why the same deck read up to 0.44 % apart with trtol. The held runs now end at 2.0 ns and are read from 1.4 ns, two periods of the ringing, at steps of at most 0.1 ns, which gives at least six samples (5a0d417). We ran the crossing twice with it, once as the bench runs (trtol 7, with 95 held runs repeated at trtol 3) and once with trtol 1 for every held run. The 22 nominal cases read within 0.026 % of each other, while the old read differs from the second run by up to 0.37 %.

   The sensitivities still moved by up to 0.016 % between the two runs, and 12 of the smallest changed sign, since each is the difference of two held reads. Two more changes make the sign set repeatable. A sensitivity run that was repeated with trtol 3 is now compared with the nominal run of its point repeated with trtol 3 too, and a device whose change for the 15 mV step is within 0.015 % keeps the +1 sign, as a device without any change did before. 49 of the 66 devices are within it at the crossing, and the nearest changes on either side of the limit are 0.009 % and 0.019 %. Both runs then give the same sign set, and so does a third with the final bench (pump bench, ss, 0.665 V, -40 C, 5a0d417, schematic, the cell of 54d85dd). This makes the set repeatable but not right, since the signs are still taken at code 14 and 0.25 V, and the note on worst-direction offsets after the bench change still applies. For a response that is linear in the offsets, a device given the wrong sign costs twice its change, so the 49 devices inside the resolution could lower the figure by at most 2 x 49 x 0.015 = 1.5 % if every one of them were wrong. Before this change their signs followed run-to-run noise, which is no better than the fixed +1.

   .. list-table::
      :header-rows: 1

      * - Run
        - offsets
        - seeded
        - held mismatch
        - repeated held runs
        - CPU
      * - ss, 0.665 V, -40 C, old read (54d85dd)
        - 10.30 %
        - 0.86 %
        - 0.16 %
        - 92
        - 234 s
      * - ss, 0.665 V, -40 C, new read (5a0d417)
        - 5.14 %
        - 1.02 %
        - 0.26 %
        - 94
        - 224 s
      * - tt, old read (54d85dd)
        - 5.13 %
        - 0.78 %
        - 0.20 %
        - 0
        - 116 s
      * - tt, new read (5a0d417)
        - 5.72 %
        - 0.95 %
        - 0.31 %
        - 0
        - 132 s

   The worst-direction row is met at the crossing with the cell of 54d85dd. Its worst case is now -5.14 % at 0.25 V, code 43 (12 uA down), and at tt -5.72 % at the same point (44 uA down). The held mismatch rose by about 0.1 %, because the old window read the up current during its ringing. On a sample of 15 held decks at tt the new read takes 8.6 % more Newton iterations and 15 % more time points. All 286 held decks of the two tt runs, rerun by hand, took 104 and 108 CPU-s one after the other and 100 and 108 CPU-s side by side, so the held decks cost 4 to 9 % more and the bench, of which they are about 60 % at tt, about 2 to 5 % more. Whole runs at tt took 112 and 132 CPU-s, and 109 with the cell of attempt 4 in the next note, against 116 before, which mostly shows the machine's load. The same window at the old 0.2 ns step would cost 3.6 % more iterations, with four samples, but we have not checked its repeatability.

Pulsed mismatch at ff with doubled wire loads
   ``make margins`` for the pump and loop benches at 61ea1dd read ``pump_mismatch`` at 2.008 % at ff with wire_scale at 2, against 1.204 % at wire_scale 1 (pump bench, schematic). It is the pulsed check at 0.45 V, code 23, which reads -0.70 % with the cell of a38928b, -1.20 % with the off switches' gate resistors and -2.01 % with those and doubled wires. Each resistor and its off switch's gate (with its wire) set the delay that makes the steering pair make before it breaks, so doubling the wire lengthens it, and at ff a longer delay on the up pair lets the widened down pulse deliver more. At ss, 0.665 V, -40 C the same delay is what brought the check at 0.45 V from 2.44 to 1.66 %. The row itself is met at every corner and crossing with wire_scale at 1.

   We tried other values in our own copies of the pulsed decks of those runs, with the resistors edited in the cells (schematic, 61ea1dd). The table gives the check at 0.25, 0.35 and 0.45 V, code 23.

   .. list-table::
      :header-rows: 1

      * - R12 (up pair), R13 (down pair)
        - ff, wire_scale 2
        - ss, 0.665 V, -40 C
        - ss, wire_scale 2
        - ff, wire_scale 1
      * - 40k, 40k (as built)
        - -0.25, +0.21, -2.01 %
        - -1.18, +0.71, +1.66 %
        - -0.40, +0.31, +0.51 %
        - -0.94, -0.36, -1.20 %
      * - 20k, 20k
        - -0.58, +0.42, -1.78 %
        - -1.49, +0.81, +1.92 %
        - -0.38, +0.59, +0.99 %
        - -1.27, -0.19, -1.01 %
      * - 80k, 80k
        - +0.28, -0.01, -2.41 %
        - -0.72, +0.54, +1.48 %
        - -0.30, -0.07, -0.06 %
        - -0.54, -0.46, -1.55 %
      * - 40k on the up pair alone
        - -1.48, +0.64, -2.06 %
        - -2.39, -0.15, +1.01 %
        - -1.75, -1.15, -0.65 %
        - -1.82, +0.06, -1.08 %
      * - 40k on the down pair alone
        - +0.64, +0.33, -1.19 %
        - -0.11, +1.61, +2.83 %
        - +1.54, +2.02, +2.61 %
        - -0.43, -0.39, -0.64 %
      * - 10k, 40k
        - +0.22, +0.35, -1.46 %
        - -0.62, +1.32, +2.48 %
        - +0.83, +1.48, +1.96 %
        - -0.77, -0.30, -0.93 %
      * - 20k, 40k
        - -0.03, +0.38, -1.69 %
        - -0.94, +1.08, +2.17 %
        - +0.32, +1.04, +1.38 %
        - -0.88, -0.28, -1.04 %
      * - 30k, 40k
        - -0.17, +0.30, -1.85 %
        - -1.11, +0.88, +1.90 %
        - -0.08, +0.65, +0.90 %
        - -0.91, -0.33, -1.15 %
      * - 20k, 60k
        - +0.38, +0.60, -1.70 %
        - -0.63, +1.30, +2.42 %
        - +0.89, +1.32, +1.66 %
        - -0.62, -0.11, -1.10 %
      * - 30k, 60k
        - +0.25, +0.52, -1.85 %
        - -0.77, +1.11, +2.17 %
        - +0.48, +0.95, +1.19 %
        - -0.65, -0.19, -1.21 %
      * - 20k, 80k
        - +0.65, +0.77, -1.75 %
        - -0.45, +1.50, +2.66 %
        - +1.34, +1.51, +1.88 %
        - -0.45, -0.02, -1.19 %

   The first row repeats the bench's figures in every column. The slow, cold crossing wants the up pair's delay long and ff with doubled wires wants it short, and no pair of values in the table keeps both under 1.9 %. The three directions we tried, both values together, one resistor alone and the two set apart, all run into that. The best balance is 30 kOhm on the up pair and 40 kOhm on the down pair, at 1.90 % and 1.85 %, inside the limit by only 0.1 % at both ends. It has not been run on the whole pump bench, at the other corners or in the loop. A fixed resistor gives the same delay at every process corner while the switches' own edges are faster at ff, which is why the same delay helps at ss and hurts at ff. A delay that follows the devices, such as an always-on transmission gate in place of each resistor, is the next thing to try, and it is not built. We kept 40 kOhm for both for now, since it gives the most margin at the corners and crossings with wire_scale at 1 and is the cell that every bench has run.

   We then replaced the resistors by delays built from rvt devices like the switches, at most two transistors a side, and ran them in our own copies of the pump bench's pulsed decks at ff with wire_scale at 2 and at ss, 0.665 V, -40 C (``signoff sim`` at 56fc058, cells edited in the decks, schematic). Each new gate net carries 0.15 fF times wire_scale like any other net in the cell, which R12 and R13 did not have. The table gives the check at 0.25, 0.35 and 0.45 V, code 23.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Off switches' gates
        - ff, wire_scale 2
        - ss, 0.665 V, -40 C
        - ff, wire_scale 1
      * - 1
        - An always-on transmission gate of one fin each, 20 nm, from up and dnb
        - -0.29, +0.38, -1.51 %
        - -1.01, +1.05, +2.07 %
        - not run
      * - 2
        - A minimum inverter (one fin each, 20 nm) from upb and from dn
        - -1.21, -0.08, -1.11 %
        - -1.94, +0.69, +2.36 %
        - not run
      * - 3
        - Inverters from upb and dn. Up side pull-up one fin at 60 nm and pull-down four fins at 20 nm, down side pull-up one fin at 20 nm and pull-down one fin at 40 nm
        - -1.19, -0.75, -1.25 %
        - -1.66, +0.42, +1.75 %
        - -1.71, -0.71, -0.47 %

   The transmission gate behaves like the resistor and keeps its spread between the two ends. The inverter acts only once its input has crossed its threshold, and then drives the gate hard, so the off switch turns at a gate delay that scales with the switches' own speed. The slow, cold crossing wants the delay long on the up side when a pulse starts and short when it ends, which the long single-fin pull-up and the four-fin pull-down give. On the down side a long pull-down helps at ff and costs a little at ss. Attempt 3 went into the cell as N111 to N114 (ffe52ed), four transistors in place of R12 and R13.

   The pump bench with it reads as follows (``signoff sim``, schematic, ffe52ed, the corners and doubled wires from ``make margins MARGIN_BENCHES=pump``). The figures in brackets are from the cell with R12 and R13 (``make margins`` and ``make crossings`` at 61ea1dd).

   .. list-table::
      :header-rows: 1

      * - Run
        - pump_mismatch
        - Pulsed check at 0.25, 0.35, 0.45 V
        - CPU
      * - tt
        - 1.76 % (1.17)
        - -1.76, +0.04, +1.24 %
        - 75 s
      * - ss
        - 1.95 % (1.28)
        - -1.95, +0.04, +1.51 %
        - 78 s
      * - ff
        - 1.71 % (1.20)
        - -1.71, -0.71, -0.47 %
        - 84 s
      * - tt, wire_scale 2
        - 1.36 % (0.48)
        - -1.36, +0.26, +0.93 %
        - 78 s
      * - ss, wire_scale 2
        - 1.54 % (0.51)
        - -1.54, +0.31, +1.30 %
        - 82 s
      * - ff, wire_scale 2
        - 1.25 % (2.008)
        - -1.19, -0.75, -1.25 %
        - 85 s
      * - ss, 0.665 V, -40 C
        - 1.75 % (1.66)
        - -1.66, +0.42, +1.75 %
        - 90 s
      * - ff, 0.665 V, 125 C
        - 1.44 % (1.13)
        - -1.44, +0.12, +1.04 %
        - 70 s
      * - ss, passives 0.8, 125 C
        - 1.82 % (1.14)
        - -1.82, +0.20, +0.98 %
        - 82 s
      * - ff, passives 1.2, -40 C
        - 1.74 % (0.68)
        - -1.74, -0.29, +0.86 %
        - 90 s

   The row is now met at ff with doubled wires and at every corner and crossing, but with less margin at wire_scale 1 than the resistors left. The check at 0.25 V, code 23 is now the worst point everywhere, at -1.7 to -1.95 %, and at ss it leaves only 0.05 %. The widened up pulse delivers less than the down pulse there, where the up switches have only 0.25 V of gate drive. The servo settling is unchanged (29.6, 27.3 and 26.2 ns).

   The pump_offsets bench at ffe52ed reads 5.85, 5.23 and 4.30 % with worst-direction offsets and 0.96, 1.05 and 1.18 % over the 16 seeds at tt, ss and ff (``signoff sim``, schematic, 122, 101 and 145 CPU-s), against 5.83, 5.25 and 4.27 % and 0.95, 1.02 and 1.16 % with the resistors. It was not run at the crossings or with doubled wires. The pump servo fault (``tests/faults/pump_servo_input_flavour.patch`` on a copy) still applies and fails ``pump_mismatch`` at ss with this cell, at 8.34 % (78 CPU-s). The loop bench with this cell then moved the static phase error by about +5 ps at every corner it ran (``signoff sim``, schematic, 09978c2, with the acquisition from the predicted lock point): 7.29, 0.90 and 6.71 ps at N = 16 at tt, ss and ff, against 2.81, 5.16 and 1.28 ps with the resistors in the CI of 719bc6c, and the lock error at N = 8 at ff rose from 4.38 to 9.24 ps, 0.76 ps inside its 10 ps. At tt, N = 8 the same deck with the resistors reads 1.05 ps against 6.22 ps. Why the lock offset moved so much more than the pulsed check's few per cent of a pulse would suggest was not looked into. The stretch row met at tt and ff would miss there, so the inverters were taken out again and R12 and R13 are back (wire-pump-ff stays on the pending list with its three attempts). A device delay that also keeps the lock offset is not found yet.

vco bench
---------

vreg read low by the averaging window
   The bench averaged vreg and the ring's current over the samples that lie between the first and last rising edge of a point, but divided by the time between the edges themselves. The samples miss up to a time step at each end, and a window of two periods holds only about 100 steps, so vreg read up to 5.5 mV low (band 3 at 0.45 V at ff, -40 C read -8.2 mV against -2.7 mV with the ends interpolated). This made ``reg_error`` at ff, -40 C read 8.16 mV at band 3, 0.45 V, where it is 2.7 mV. The bench now uses the model bench's ``window_mean``, which interpolates both ends. The same run then reads 6.55 mV, from band 0 at 125 C (see the Regulator's notes). Positive errors had been read too small, so the figures at 125 C rose (tt, 125 C from 3.99 to 5.73 mV).

A start from zero costs most of the run
   The bias cell takes 20 to 45 ns to start, which at the ring's time step cost about 130 CPU-s a run before the first point. Each run now starts the bias cell and the regulator from their own operating point (with a resistor in place of the ring), and they settle within 2 ns. The ring needs an uneven start (one phase at vreg), or it sits at its balanced point for several nanoseconds and then fails to converge.

An .ic on a node driven by a bench source
   Presetting the nets that the bench drives (vctrl, en, the band bits) as well made ngspice stop on "timestep too small" a nanosecond in. Those nets are left to their sources.

Timestep too small at a static node
   Runs of bands 0 to 3 at tt, -40 C stopped on "timestep too small" at static nodes (the regulator's en_bar, band2, the bias cell's enb), at the same time point on a retry at a 3 % smaller step and with xmu = 0.45. Each stop fell on an fdiv edge. The bench inverter that stands in for the PFD's input drove a node with nothing on it but its own drains, and that node rang. It now carries 1 fF like any other wire. The decks also keep xmu = 0.45, a tenth of backward Euler in the trap formula, which moves the ring's period by about 0.1 %.

Segments too short at 125 C
   Frequencies at the top of the range are about 35 % lower at 125 C than at -40 C, so segments sized from the -40 C curve left too few edges at 125 C. Segments are now sized for the slower end, and any point with fewer than two whole periods is run again in a longer segment.

Longer settle after each vctrl level (not kept)
   To read ``reg_error`` as the static error it stands for, we let each vctrl level settle 8 ns instead of 1.2 ns before the first band was read. The bench then read 1.50 and 1.65 mV at tt and 2.11 and 2.33 mV at ss (-40 and 125 C), with every other vco row met there (vco bench, ``signoff sim``, schematic). It cost 1242 CPU-s at tt against 563, and at ff the run at 125 C stopped in its drift run at -40 C on "timestep too small" at vctrl's source, on a level change. The step was sized for the ring's frequency read after a short settle, so with the settled readings the run at ss, -40 C kept only 45.5 steps a cycle at its fastest point. The change was reverted. Reading the regulator settled needs the vco runs split so that a level change does not cost a long settle at the fastest band's step.

Saturated ring under its step at ff, -40 C
   At ff, -40 C the bench kept only 48.9 steps a cycle on the saturated ring, which ran at 15.13 GHz against the 14.8 GHz that the run's step was sized for (vco bench, ``signoff sim``, ff, schematic, dc75c0c). vdd is 0.735 V at ff, and there the saturated ring runs 15 % over band 7 at 0.45 V, where the estimate assumed 12 %. The estimate is now 15.6 GHz there, and the same run reads 51.6 steps a cycle.

Patch run at the saturated ring's step
   In the same run three points at 0.25 V (bands 1, 2 and 5) held only one even pair of periods in their windows and were run again. Each window lasts 2.5 periods at an estimate only 7 % under the ring there, so whether it holds four rising edges depends on the phase. The patch run took the smallest step of the runs that its points came from, which was the saturated ring's 1.351 ps, so points at 1.95 to 3.38 GHz ran at 220 to 380 steps a cycle. With its lead-in of 32 periods for the dividers the patch took 133 CPU-s and was the largest run of the bench. Its step is now sized for the slowest point already read that must run faster than a patched point, that is a point in the same or a higher band at the same or a higher vctrl. Here that is band 6 at 0.25 V (3.88 GHz), and the patch takes 7368 steps against 27955 (45 CPU-s, vco bench, ``signoff sim``, ff, -40 C, schematic, 635b4cc). The patched points read 0.15 to 0.21 % faster at 57 to 99 steps a cycle than at 220 to 380, as the coarser step makes the ring run a little faster. The windows were left as they are.

Runs split by band or by level (not kept)
   Counting steps in the tt run of dc75c0c, one run per band would take 50.8k steps at -40 C against 39.7k for the two band runs, and pairs of bands 40.4k. Every run pays START_NS and every level change 1.2 ns at its own step, while the steps saved are few, because a band spans 3.6:1 in frequency from 0.25 to 0.45 V at -40 C and bands 0 to 3 only 1.4:1 at a level. Runs of one level each would take 26k to 28k steps, but then each level is read after a start from its operating point instead of 1.2 ns after a 50 mV step of vctrl. We ran bands 4 to 7 at 0.40 and at 0.45 V that way at tt, 125 C (our own decks from the bench's circuit). The frequencies moved 0.3 to 1.0 % from the bench's (band 4 at 0.45 V 6.621 GHz against 6.553), and vreg sat 0.5 to 10.5 mV under 1.25 vctrl against 12.3 mV under to 2.1 mV over in the bench, because the regulator settles in neither case. The split would therefore move ``reg_error`` and ``band_drift`` through the regulator's settling rather than the measurement, so it was not kept. The saturated point in a run of its own would need START_NS and 32 ring periods before its divider check, about 5.6 ns at the saturated step against 1.9 ns at the end of bands1 plus the 7 % of bands1 that a step sized for band 7 saves, so it stays in bands1.

Ripple runs held at a lock read before vreg settles
   The vco bench now makes the psj bench's ripple runs at the lock points of its own tuning curves, and the psj bench and its search are gone. The first version held vctrl at the lock solved on the picked band's vctrl curve, and the ring then ran at 3.167 and 6.379 GHz at -40 C and at 3.150 and 6.325 GHz at 125 C, 1.05, 0.33, 1.55 and 1.17 % under target (vco bench, ``signoff sim``, tt, schematic, 2bc6e3b). The band runs read each point 0.2 to 1.2 ns after a step, and near the lock points vreg was still 2.4 mV (band 0 at 0.35 V, -40 C) to 5.8 mV (band 1 at 0.35 V, 125 C) over 1.25 vctrl. In the ripple runs it settled to within -0.25 to 1.18 mV of 1.25 vctrl. Through S of 3.2 to 5.1 per volt that offset accounts for the shortfall. The psj bench's levels settled 8 ns and put its lock 0.2 to 3.8 mV higher (333.1 against 332.4 mV at 3.2 GHz, -40 C and 338.8 against 335.0 mV at 3.2 GHz, 125 C).

   A settle of 8 ns at every level cost 2.2 times the CPU (above), so the ripple run now takes its vctrl from the vreg at which the band's measured points reach the target, over 1.25. The ring's frequency against the vreg read with it does not depend on how far vreg has settled. The rings then run within 0.33 % of target, and every TIE agrees with the psj bench within 0.06 ps. The table gives peak-to-peak TIE in ps, the ring's frequency in the ripple run and the vctrl it was held at (psj bench at 7b6ff95 with ``--at temp=-40,125``, vco bench at 1a08178, both ``signoff sim``, tt, schematic).

   .. list-table::
      :header-rows: 1

      * - Lock point, temperature
        - clk_buf, psj and vco
        - clkout, psj and vco
        - Ring, psj and vco (GHz)
        - vctrl, psj and vco (mV)
      * - 3.2 GHz, -40 C (band 0)
        - 0.621, 0.612
        - 1.560, 1.612
        - 3.182, 3.202
        - 333.1, 334.1
      * - 6.4 GHz, -40 C (band 5)
        - 1.990, 1.987
        - 2.283, 2.291
        - 6.387, 6.392
        - 344.4, 344.5
      * - 3.2 GHz, 125 C (band 1)
        - 1.429, 1.423
        - 2.197, 2.169
        - 3.198, 3.211
        - 338.8, 339.8
      * - 6.4 GHz, 125 C (band 6)
        - 2.935, 2.939
        - 3.038, 3.044
        - 6.388, 6.395
        - 341.7, 342.0

   clkout at 3.2 GHz, -40 C moves most (+0.052 ps). The ripple runs of the first version, of the psj bench and of 1a08178 read 1.497, 1.560 and 1.612 ps there. Run again at 200 steps a cycle (the same decks with half the step, read by the bench's code) they read 1.544, 1.558 and 1.555 ps, and clk_buf 0.610, 0.609 and 0.619 ps. The spread at clkout is therefore the 100-step reading's own error, which depends on where the edges fall between steps (psj bench notes below), and the lock point moves clkout by no more than 0.014 ps.

   At ss and ff the vco bench at 1a08178 agrees with the psj bench's figures of the CI run of 719bc6c (same circuits, given to 0.01 ps) within 0.07 ps, with every ring within 0.33 % of target, except clkout at 3.2 GHz at ff, 125 C. There it reads 1.628 ps against 1.52. The psj bench at 7b6ff95, run again at ff with ``--at temp=125``, read 1.523 ps with the ring at 3.199 GHz and vctrl at 350.7 mV, against 3.210 GHz and 351.6 mV for the vco bench, and clk_buf agrees within 0.004 ps. The vco bench's deck at 200 steps a cycle reads 1.572 ps at clkout, and the psj bench's read 1.567 and 1.565 ps at 200 steps at dc75c0c and 635b4cc (psj bench notes below), so the 0.105 ps is again the 100-step reading's own error at clkout, 0.056 ps high in one run and 0.044 ps low in the other. The bench's S is 1.2 to 3.1 % over the psj bench's at tt and ff, 125 C (5.105 against 4.952 /V at 3.2 GHz, tt, -40 C). It comes from the local quadratic through points 50 mV apart, where the psj bench had three levels 100 mV apart.

Settled runs for the regulation error
   Each picked band gets a run of its own at this temperature end and one at the other end, so its step is 50 steps of that band's fastest level and not of the saturated ring (as the note on a longer settle above asks). The runs start once the drift run has given the other end's lock, beside the ripple runs, and are read after them. Each starts from the operating point of the bias cell and the regulator with the ring as a resistor that draws the current the band sweep measured at the first level. vctrl then moves to the second level with the sweep's 0.5 ns edge. Every hold ends in two windows of an even count of whole ring periods, each at least 0.5 ns long. The later window is the reading. If the two differ by more than 0.1 mV the bench stops, so a hold that is too short cannot pass as a settled read.

   The holds were measured. Our own decks, made from the ripple decks of the CI run of c3634c0 at 125 C, stepped vctrl by 50 mV after 8 ns and held it 20 ns (band 1 near 0.34 V at tt, ss and ff, band 6 at tt). In windows of about 1 ns vreg agreed within 0.1 mV from 9.6, 14.7, 5.5 and 8.7 ns after the step. The bench's first version (a11b873) held the first level 6 ns after START_NS at every corner and each later level 12.2 ns at tt, 17.3 ns at ss and 8.1 ns at ff, and it also held the sweep's 50 mV levels inside each span. It ran through at tt and ff. At ss it stopped at both temperature ends on a first level at 125 C, where vreg moved 0.15 mV (band 1 at 369.4 mV) and 0.20 mV (band 2 at 314.7 mV) between the last two windows. Its raw files gave the settle times in windows of 0.5 ns. From the start, vreg was within 0.1 mV from 4.8 ns at tt, 5.5 ns at ss and 3.5 ns at ff at -40 C, and from 5.2, 6.9 and 5.3 ns at 125 C. After a step it was within 0.1 mV from 6.5, 9.5 and 4.4 ns at -40 C and from 9.4, 14.4 and 5.8 ns at 125 C. Each hold is now that time plus 1 ns and its two windows, by corner and temperature end. In the runs of 748fc69 and 3d122b1 every hold had settled at least 2.2 ns before its end, and so had each hold of the run at tt with the lower middle preset (see the Regulator's notes).

   A slower vctrl edge does not shorten the hold. With the same 50 mV step spread over 4 ns, vreg agreed within 0.1 mV only from 12.2 ns at tt, 17.6 ns at ss and 8.8 ns at ff after the ramp began. The hold is set by the regulator's slow tail (a time constant of about 1.3 ns at tt and 2 ns at ss, 125 C), which a ramp of a few ns reduces only a little while adding its own length.

   The levels inside a span are no longer held. In the five spans that the first version read with a level inside (bands 0 and 5 at tt, -40 C, band 1 at ss, -40 C, band 3 at ff, -40 C and band 5 at ff, 125 C) the settled error there lay between the errors at the span's ends. In band 3 at ff, -40 C, for example, 0.40 V read -0.99 mV between -0.59 mV at 378.2 mV and -2.07 mV at 0.45 V. The static error follows the pass gate, which moves steadily with vctrl within a band.

   At 748fc69 the step came from the band sweep's frequency at each level. The sweep read it while vreg still moved, and the settled ring ran up to 0.7 % faster, so a hold got as few as 49.94 steps a cycle at ff and 49.66 at tt, 125 C with the lower middle preset. The step now comes from the sweep's frequency against the vreg read with it, at 5 mV over 1.25 vctrl (the most that the row allows), and every hold got 50.42 to 50.59 steps a cycle at the three corners and 50.39 to 50.43 at tt with the lower middle preset. The table gives the CPU of the new runs (four in every bench run, ``settled*_cpu_s``) and the bench's total (``cpu_s``), against the CI run of c3634c0, which had no such runs. The bench's other runs cost the same as before within the machine's run-to-run spread, except ripple_6g4, which takes 50 steps a cycle since 20df9a1 (64 to 69 CPU-s at tt against 97 to 104).

   .. list-table::
      :header-rows: 1

      * - Run
        - New runs, a11b873
        - New runs, 748fc69
        - New runs, 3d122b1
        - Bench, CI of c3634c0
        - Bench, 748fc69
        - Bench, 3d122b1
      * - tt, -40 C
        - 186
        - 89
        - 111
        - 477
        - 530
        - 527
      * - tt, 125 C
        - 129
        - 88
        - 108
        - 441
        - 475
        - 464
      * - ss, -40 C
        - stopped
        - 96
        - 122
        - 537
        - 574
        - 586
      * - ss, 125 C
        - stopped
        - 107
        - 117
        - 475
        - 532
        - 495
      * - ff, -40 C
        - 112
        - 77
        - 97
        - 533
        - 536
        - 641
      * - ff, 125 C
        - 116
        - 72
        - 82
        - 416
        - 484
        - 519

   The aim was 90 CPU-s for the new runs of one bench run. At 748fc69 they took 72 to 107 CPU-s, over the aim at ss, -40 and 125 C, where every hold after a step is 12 and 17 ns, and at 3d122b1 82 to 122 CPU-s. The runs of 3d122b1 simulate 1 to 3 % more time points than those of 748fc69 (6299 against 6199 in band 5 at tt, -40 C), yet the 6.4 GHz band's runs took 8 to 56 % more CPU (61 against 39 CPU-s there). Both ran two corners at once beside other benches on the machine, so most of the difference is the machine's load. Every run holds the two ends of a span here and one level at the other end, so no level is left to drop. The 6.4 GHz band's run at this end costs most (34 to 61 CPU-s in the runs of 748fc69 and 3d122b1), and only a faster-settling regulator would shorten its holds.

Logic bench
-----------

Typed-in ff set against the vco bench's bands at -40 C
   The drift cases were to take ff at -40 C from the typed-in set of the first closed loop. Against the vco bench's tuning reads at ff, -40 C of the clean-clone CI run of c3634c0 (transistors) its bands run 0.1 to 26.5 % fast, least near 0.4 V and most at 0.25 V (15.5 % in band 7 to 26.5 % in band 0), because the set makes each band linear in vctrl. At 0.35 V the two agree within 1.3 to 2.3 %. Both ends of the drift cases are now generated from that run, with vreg, by ``tests/cases/parameters_ff_ends.py``, which prints the difference. The typed-in set stays as it was for the other cases.

Drift cases not selected by their bare name
   ``benches/logic.py --testcase temperature_drift`` ran no case, and the bench rightly counted the case as not run, because cocotb matches the filter against the whole name of a parametrised case (``temperature_drift/calibrated=cold``). Each case is now selected with its parameter, as the bench's own list names it.

An open loop that passes the lock test from the predicted preset
   acquisition_timeout disables the pump and expects two acquisitions, a new search, two more and then cal_fail. Released from the predicted preset, the open loop starts 0.6 to 1.9 % off its target at every ratio of the stand-in sets (``predicted_preset`` on their curves), inside the 1.5 % that four windows and a running difference within one allow. On Icarus the case at N = 10 (counts 120 and 250, code 34) locked 834 cycles after reset, lost lock 51 cycles later and kept doing so, and since a lock clears the failure condition, cal_fail never rose within 16000 cycles (a copy of the logic at 79cf6a9 with the case unchanged). The case now overrides the trim, so the acquisition starts from code 21 and the ratio whose band sits furthest off there (N = 10, 5.2 %) is taken, as before from the middle preset.

A restart straight into the preset wait
   The testbench's first check of the preset wait took its code from the last transition into the preset state. A restart with both overrides set, made during a preset wait, goes from one wait straight into the next, so no transition was seen and the check expected the old prediction against the logic's code 21. The check now also takes a restart seen on the bus during a preset wait, and a first loss is told from a restart by second_loss.

A full period of up at release in the plant
   The model bench's cold start at tt locked 2.155 us after reset, one window later than the 830 cycles of the logic bench's cold starts (``signoff sim``, tt, 79cf6a9, model on the schematic's block parameters). Released from code 19, the ring ran 0.35 % fast, but fdiv led the reference by 18 ps when cp_en rose. The plant counted the reference edge at the start of that period although cp_en is launched by it, so its PFD gave a full period of up, vctrl jumped, and the loop slipped a cycle in its first window. The PFD in the core is held in reset until cp_en rises after that edge, so it sees fdiv first and gives an 18 ps dn pulse. The plant now ignores the reference edge of the period in which the pump is enabled after a period without it. A plant that pumps from its first period, as the comparison with the transistors runs it, is unchanged. With that fix the same parameters lock at 2.075 us (model_coldstart.py run by hand at 3c48aa9), and so does the model bench's own cold start (``signoff sim``, tt, d0249ab, band 7, pump code 18).

Logic flow
----------

Area of the preset's arithmetic
   The first version of the predicted preset wrote its numerator with two products of constants (2711 and 510). The flow bench at 79cf6a9 met every row (setup 73.0 ps, hold 17.7 ps, no routing violation), but the cell area grew from 249.7 to 345.6 um2, the cells from 2264 to 3280, and the flow's CPU from 336 to 506 s (``signoff sim``). Yosys alone gave 312.1 um2 against 219.3 um2 at 56fc058. The constants written as shifts and adds (2711 = 2048 + 512 + 128 + 32 - 8 - 1, 510 = 512 - 2) gave 274.0 um2. Building the numerator by Horner's rule one bit a cycle on the divider's registers gave 270.9 um2 for 12 more cycles, so the shifts and adds were kept (Yosys runs by hand, the flow's synthesis step alone).

Detailed routing at 40 % utilisation
   The first floorplan put the logic at 40 % core utilisation with a placement density of 0.6. It met every flow row (setup 85 ps, hold 18 ps, no routing violation), but the flow took 452 CPU-s (4 min 25 s on 3 threads), of which detailed routing took 280 CPU-s. The router found 386 violations after its first pass and needed four passes to clear them. At 30 % and 0.5 it found 244 after the first pass, still needed four passes, and took 242 CPU-s, 406 CPU-s for the whole flow, with setup at 81 ps and hold at 18 ps. We kept 30 % and 0.5 (both runs by hand in ``build/flow`` with ``NUM_CORES=3``, timed by ``/usr/bin/time -v``). The die grows from 751 to 963 um2.

Where the detailed router spends its time
   In the flow bench at dc75c0c (``signoff sim``, one thread, 415.9 CPU-s) the detailed router took 262 CPU-s. Pin access took 36 of them, although global routing had just done the same work for 35 CPU-s. Its first two passes took 92 and 103 CPU-s and left 244 and 14 violations. The second pass reroutes every net however few violations the first one left, so a cleaner first pass saves little unless it leaves none. With ``-verbose 2``, on the database of the run with padding 1 and pin access reused (table below), the 64 workers of the first pass spent 41 CPU-s setting up their grids and the fixed shapes around them and 42 CPU-s routing. About 25 of the 35 CPU-s of pin access went to the rows of abutting cells (1358 groups).

   Two things were tried by hand with ``detailed_route`` on a copy of ``5_1_grt.odb`` from a flow run with dc75c0c's settings, and not kept. With the signal layers cut to M2 to M5 (the block has 73 um on M5 and nothing above) the first pass took 91 CPU-s for the same 244 violations, so the upper layers cost nothing. With the M1 and M2 rails and their V1 arrays (80 000 cuts) taken out of the database it took 79 CPU-s for 234 violations, and pin access stayed at 34 CPU-s. Those rails are the platform's power grid, so we left them. ``-no_pin_access`` on the same database gave the same route, with 244 and 14 violations after the first two passes, and that was kept.

Cell padding, die size and density (not kept)
   The flow now pads every cell by two sites on each side, so that no cells abut, and the router reuses the access points of global routing (commit 8bf9969). The runs below led to it. Each is the flow bench (``signoff sim``, one thread) on dc75c0c, or on 8bf9969 where named, with the settings named, from a scratch clone. The router's columns give the violations left after each pass and the pass's CPU-s. The machine was shared with other runs, at a load of 2 to 7, which moves CPU times by about 10 %, so differences under 15 CPU-s are noise. Every run met every flow row.

   .. list-table::
      :header-rows: 1

      * - Settings
        - Flow CPU-s
        - Global route, of it pin access
        - Detailed route
        - Passes (violations, CPU-s)
        - Setup, hold (ns)
      * - dc75c0c as it was
        - 415.9
        - 45.9, 35
        - 262.1
        - 244 in 92, 14 in 103, 5 in 18, 0 in 2
        - 0.0807, 0.0179
      * - padding 1
        - 375.5
        - 22.6, 12
        - 241.1
        - 407 in 99, 18 in 102, 0 in 14
        - 0.0754, 0.0143
      * - padding 1, pin access reused
        - 335.3
        - 24.8, 13
        - 201.9
        - 407 in 85, 18 in 90, 0 in 18
        - 0.0754, 0.0143
      * - padding 1 in detailed placement only, pin access reused
        - 350.6
        - 23.6, 13
        - 220.2
        - 269 in 93, 12 in 94, 2 in 22, 0 in 2
        - 0.0777, 0.0180
      * - 25 % and 0.45, padding 1, pin access reused
        - 345.6
        - 20.4, 11
        - 221.5
        - 388 in 100, 26 in 98, 0 in 15
        - 0.0774, 0.0173
      * - 35 % and 0.55, padding 1, pin access reused
        - 355.9
        - 24.9, 15
        - 218.5
        - 350 in 90, 15 in 98, 8 in 17, 0 in 3
        - 0.0812, 0.0176
      * - 40 % and 0.6, padding 1, pin access reused
        - 356.3
        - 22.4, 13
        - 211.0
        - 302 in 88, 27 in 86, 7 in 26, 0 in 3
        - 0.0833, 0.0167
      * - padding 2, pin access reused, no IR drop (kept)
        - 326.7
        - 22.6, 13
        - 187.9
        - 293 in 81, 3 in 94, 1 in 3, 0 in 0
        - 0.0871, 0.0179
      * - padding 3, pin access reused, no IR drop
        - 340.8
        - 24.9, 14
        - 198.1
        - 310 in 92, 6 in 88, 13 in 6, 0 in 2
        - 0.0728, 0.0181
      * - padding 2 and density 0.6, pin access reused, no IR drop
        - 345.8
        - 24.2, 13
        - 201.3
        - 386 in 97, 8 in 89, 0 in 7
        - 0.0824, 0.0180
      * - 35 % and 0.55, padding 2, pin access reused, no IR drop
        - 339.1
        - 22.8, 13
        - 209.2
        - 304 in 85, 13 in 97, 0 in 17
        - 0.0794, 0.0177
      * - 8bf9969 with ``ABC_AREA = 1``
        - 308.3
        - 20.6, 10
        - 187.5
        - 302 in 83, 9 in 89, 0 in 8
        - 0.1307, 0.0174

   Padding makes pin access about three times cheaper in both steps because no cell has a neighbour to resolve, although the first pass leaves more violations. The die size hardly moves the cost of a pass: at 25 % there are more workers, and at 35 and 40 % more violations. Padding by three sites, or a density of 0.6 with two, gave nothing over two sites at 0.5 beyond the noise, and less setup slack at three. Without IR drop (``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES`` empty) the final report of the run with padding 1 took 9.8 CPU-s against 13.7 when it was run again alone, and without the clock skew (``REPORT_CLOCK_SKEW = 0``) it took 11.1, so that was not kept. The IR drop was 0.9 mV at worst, and nothing reads it.

   Area-oriented synthesis (``ABC_AREA = 1``) maps the logic into 1720 cells of 218.2 um2 against 1679 cells of 219.3 um2, with 84 more inverters after repair. Run beside 8bf9969 at a load of about 2, it took 292.8 CPU-s against 298.1, which is within the noise, so the netlist was left as it was. It had 44 ps more setup slack at slow, where the worst path is still from addr to rdata (addr[1] to rdata[4]).

psj bench
---------

Lock read before vreg settles
   The psj bench solves each lock vctrl from three levels 100 mV apart in the picked band, and read each level 1.2 ns after its step, the vco bench's wait. The rejection bench, which uses the same search, found that at ss, 125 C this put the 6.4 GHz run where the ring runs at 6.84 GHz. Each level now settles 8 ns. The ripple runs at ss then run the ring at 6.34 and 6.33 GHz for 6.4 GHz and at 3.16 and 3.17 GHz for 3.2 GHz (-40 and 125 C), within 1.1 % of the target, and read 6.96 ps TIE at clk_buf at 125 C, 3.2 GHz, as before (psj bench, ``signoff sim``, ss, transistors). The bench prints the ring's frequency in each ripple run (``ring_6g4_ghz``, ``ring_3g2_ghz``).

Run once at 25 C after the limits moved
   Once the locked limits read ``supply_jitter`` from the vco bench, no row named the psj bench, so ``signoff sim signoff/gyrel.toml psj --corner tt`` at 7b6ff95 ran it once at 25 C, in a folder named tt, and printed 0.887 and 2.360 ps at clk_buf. The comparison with the vco bench ran it again with ``--at temp=-40,125``.

Rejection bench
---------------

ngspice's decade points off the grid
   The first version took the 20-a-decade points straight from the .ac's own 40-a-decade points and stopped at 1.12 MHz (rejection bench, tt, -40 C, schematic). ngspice's decade steps drift from the exact grid, to 10.011 MHz for 10 MHz and 1.0033 GHz for 1 GHz. The bench now interpolates the dB in log frequency onto the exact grid.

Transient read while the regulator was still starting
   The first full run read the 3.2 GHz lock point at ss, 125 C (band 2) as -45.1 dB at 10 MHz and -49.3 dB at 100 MHz in the transient, against -42.4 and -46.5 dB from the .ac, from a window of 10 to 110 ns. Every other point agreed within 0.6 dB. The ring's current hardly depends on vdd, even though the leg footers' gates swing to vdd: with vreg held at 411.9 mV, 10 mV more on vdd moved it by 0.07 uA, against 17.4 uA for 5 mV more on vreg (0.007 against 3.46 mS, our own deck from the bench's, ss, 125 C, band 2). So the .ac load misses no vdd path. The same transient run on to 160 ns read -42.5 and -47.0 dB in windows starting at 30, 50 and 60 ns, and so the regulator was still settling from its start at 10 ns. The window now starts at 30 ns, and every point agrees within 0.44 dB (make rejection at 05b1063).

Lock vctrl from the search read before vreg settles
   The search that the psj bench uses reads its three levels 1.2 ns after each 100 mV step of vctrl. At ss, 125 C vreg was still at 536 to 538 mV when band 7 was read at 0.45 V, against 562.5 mV asked, so the quadratic through the three levels put the 6.4 GHz lock at 356.2 mV, where the ring runs at 6.84 GHz. At the other lock points the ring ran 2.3 % under to 0.6 % over its target. At 6.84 GHz the rejection at 100 MHz read -33.0 dB at ss, 125 C, and at 6.42 GHz -35.0 dB (rejection bench, schematic, transistors, .ac). The bench now reads the ring at the lock vctrl and 20 mV either side with 3 ns to settle after each step, and centres the three levels again on the lock they give when it lies more than 3 mV off. Every ring frequency is now within 0.9 % of 3.2 or 6.4 GHz. The psj bench runs the same search, so its 6.4 GHz ripple run at ss, 125 C should sit near 6.84 GHz too. We did not rerun it.

psj bench
---------

TIE read while vreg settles
   The bench read clk_buf's TIE from 3 ns after the run started, over three ripple periods, while vreg was still settling. At tt, 125 C, 6.4 GHz vreg drifted by about 1.4 mV over the window against 0.07 mV of 100 MHz ripple, and that drift through S made most of the 6.31 ps that the bench printed. The 100 MHz part of clk_buf's TIE was 2.8 ps peak to peak there, and at ss, 125 C, 3.2 GHz, whose 6.96 ps was the figure of ``supply_jitter``, it was 0.7 ps (offline, the CI run of 8c6a568). With vreg's waveform through S and the ring's direct path (Ring notes) each run's TIE was explained to 0.27 ps rms, so the figures were high, not wrong in kind.

   Read again from the same tt run, the TIE was 2.93 ps from 8 to 28 ns and 2.89 ps from 13 to 33 ns, so the start had settled by 8 ns at tt. The bench now reads two ripple periods from 8 ns, the settle that its lock search already allows vreg after each step, and prints the TIE of each period on its own (``tie_first_period_*``, ``tie_last_period_*``). The runs are 15 % shorter. At ss, 125 C, 3.2 GHz the two periods still read 2.75 and 1.51 ps and the figure over both is 3.77 ps (psj bench, ``signoff sim`` at 2fdde67), so there the regulator is still settling at 8 ns (the rejection bench needed 30 ns at ss for the same reason) and the figure still holds part of the start. It reads high, which the row can bear. Every other run reads its two periods within 0.5 ps of each other.

50 steps a cycle too coarse at 3.2 GHz
   The ripple runs took 200 steps a ring cycle, most of the bench's CPU. A deterministic TIE may be read at 50 steps with crossings from a cubic through four samples, once it agrees with 200 steps within 0.1 ps at one corner. At tt, 50 steps read clk_buf's TIE at 3.2 GHz, -40 C 0.145 ps higher than 200 steps, so the bench now takes 100 steps and reads cubic crossings at clk_buf and clkout. All figures are peak-to-peak TIE in ps (psj bench, ``signoff sim signoff/gyrel.toml psj --corner tt``, schematic, transistors). The 200-step run is that of 520e743, read as the bench read it (linear crossings) and again offline with cubic crossings. The 50 and 100-step runs are the bench of e664b52 and the same bench with 50 steps.

   .. list-table::
      :header-rows: 1

      * - Output, lock point, temperature
        - 200 steps, linear
        - 200 steps, cubic
        - 100 steps, cubic
        - 50 steps, cubic
      * - clk_buf, 3.2 GHz, -40 C
        - 0.615
        - 0.609
        - 0.618 (+0.008)
        - 0.754 (+0.145)
      * - clk_buf, 6.4 GHz, -40 C
        - 1.988
        - 1.988
        - 1.990 (+0.002)
        - 1.989 (+0.001)
      * - clk_buf, 3.2 GHz, 125 C
        - 1.426
        - 1.426
        - 1.430 (+0.004)
        - 1.436 (+0.010)
      * - clk_buf, 6.4 GHz, 125 C
        - 2.928
        - 2.927
        - 2.936 (+0.009)
        - 2.937 (+0.010)
      * - clkout, 3.2 GHz, -40 C
        - 1.558
        - 1.555
        - 1.514 (-0.041)
        - 2.349 (+0.794)
      * - clkout, 6.4 GHz, -40 C
        - 2.287
        - 2.284
        - 2.282 (-0.001)
        - 2.299 (+0.015)
      * - clkout, 3.2 GHz, 125 C
        - 2.211
        - 2.208
        - 2.199 (-0.009)
        - 2.243 (+0.035)
      * - clkout, 6.4 GHz, 125 C
        - 3.039
        - 3.038
        - 3.041 (+0.003)
        - 3.025 (-0.012)

   The differences are against 200 steps read with cubic crossings, so they are the step's own. Cubic and linear crossings of the 200-step runs differ by at most 0.006 ps, and of the 50-step runs by up to 0.11 ps. Each period of clk_buf on its own agrees within 0.05 ps at 100 steps, the most at 6.4 GHz, 125 C (2.217 and 2.288 ps against 2.261 and 2.293 ps). At 50 steps the 100 MHz part of clkout's TIE at 3.2 GHz, -40 C is unchanged (1.44 ps), but what is left after the 100 and 200 MHz parts grows from 0.24 to 1.22 ps peak to peak. The clock edges take 13 to 24 ps from 10 to 90 %, only two to four steps of 6.25 ps at 3.2 GHz, and the integration error moves each edge by an amount that depends on where it falls between steps. The ring also runs a little faster at each coarser step (3.195, 3.200 and 3.207 GHz at 3.2 GHz, 125 C for 200, 100 and 50 steps).

   The bench took 403 and 406 CPU-s (-40 and 125 C) at 200 steps and 307 and 295 CPU-s at 100, from its ``cpu_s`` lines. These depend on the load that other work put on the machine, so the ripple runs at 125 C were also run again side by side from the benches' own decks: 95 and 202 CPU-s at 3.2 and 6.4 GHz at 200 steps, 51 and 102 at 100, and 29 and 61 at 50. 100 steps halves the ripple runs, about 145 CPU-s at each temperature end. The rest of the bench is the band search (33 to 44 CPU-s), the level run that solves the lock vctrl (75 to 122 CPU-s) and four operating points (under 1 CPU-s each), unchanged.

Level run split by band (not kept)
   One run of levels for each picked band pays both 8 ns level settles in each run. Sized for each band's own top, the two runs would take 17.9k and 15.7k steps at tt (-40 and 125 C), against 14.3k and 12.3k for the joint run at its step sized for the vco bench's estimate of the faster band's top (psj bench, ``signoff sim``, tt, schematic, 635b4cc). The joint run was kept.

   With the joint run at the new step the lock vctrl moved by 0.1 to 0.2 mV at tt and ff, and the TIE at clk_buf by 0.008 ps or less. clkout at 3.2 GHz moved more, by +0.046 ps at tt, -40 C and by -0.084 ps at ff, 125 C (1.607 to 1.523 ps), where the ring moved from 3.201 to 3.199 GHz. The ripple runs of both lock points read 1.567 and 1.565 ps at 200 steps a cycle (our own decks from the bench's at dc75c0c and 635b4cc, ff, 125 C), so the move is the 100-step reading's own error at clkout, which depends on where the edges fall between steps (+0.040 and -0.042 ps here).

Load step
---------

TIE under a tensor array's load step
   ``make load-step`` gives 8.4 to 21.0 ps peak to peak at clk_buf and 10.0 to 21.3 ps at clkout over the corners and lock points (model, datasheet). No row holds the load step, but the figures are well over the 8 ps that the specification allows for 20 mV at 100 MHz. Most of each figure comes from the rail's 10 mV IR drop through the burst. It moves the ring's frequency through the regulator's rejection at low frequencies and through the ring's direct path (Ring notes), and the loop takes about 100 ns to pull the phase back. The model leaves out the path through the pump and the bias cell, which on transistors makes the 100 MHz tone 20 to 130 % larger than the model gives it. Nothing in the design was changed.

CI cost
-------

CI over its budget of 130 CPU-minutes
   Three rounds of cuts were made, each measured beside the code before it (README, Simulation cost), and the budget is still missed.

   The first round took the psj ripple runs to 100 steps a cycle with cubic crossings, read the loop's ripple on the N = 16 acquisition instead of in a run of its own, and sized the vco step from the saturated ring at each temperature end. The clean-clone CI runs of 41c1dde and badab0d took 218.6 and 186.9 CPU-minutes, on days when unchanged benches ran up to 1.6 times slower than for a5a5082 (166 CPU-minutes).

   The second round made each acquisition as long as the model's worst-phase settle at its own corner, band and code, stretched by 25 % and followed by 24 cycles, between 100 and 230 ns. It shortens three of the six runs by 10 to 30 ns (tt at both ratios and ff at N = 16), about 3 CPU-minutes a CI run. At ss the model asks for more than the 230 ns ceiling, and ff, N = 8 starts 32 % off its target and keeps 230 ns (Loop bench notes).

   The third round sized the vco and psj steps from corrected estimates of each run's fastest point (7 % fewer steps in the vco's band and drift runs at tt and 14 % in psj's search and level runs, and the patch run at ff, -40 C from 133 to 45 CPU-s), and padded the logic's cells by two sites with the detailed router on global routing's pin access (426 to 336 CPU-s beside the old flow). Splitting the vco runs by band or by level did not pay (vco bench notes).

   The clean-clone CI run of a38928b, with all three rounds, took 167.7 CPU-minutes and 27:22 on 8 cores. The six acquisitions took 3649 CPU-s of it and the faults' reruns 1428. With 15 CPU-minutes estimated for the next pieces of work, the benches as planned need about 183 CPU-minutes, and the vco, psj, model and pump benches would have to fit in about 45 where they take 71. We left the budget pending. Meeting it needs a change of plan that the design review must take up, for example cheaper benches for the faults' rows or a step rule for the acquisitions backed by a comparison at 200 steps.

CI on two cores over 75 minutes
   The budget is now the wall time of a clean-clone CI run confined to two cores (``taskset -c 0,1``), at most 75 minutes on this machine. The fourth round of cuts followed the plan's change. The benches size their pool of ngspice runs from the affinity mask. The pump's fault reruns a short pump bench (49 CPU-s at tt against 146), since the offsets and seeds moved to pump_offsets. The filter's fault reruns loop_gain (about 120 CPU-s against the model bench's 214), which runs the loop bench's own characterisation at every ratio. The vco bench runs the supply-jitter runs at the lock points that its own band reads found, so the psj bench's search and level runs went (771 to 799 CPU-s at tt for both ends, against 961 for the two benches on the same day). Every oscillator run now takes 50 steps of its own fastest point, which made the model bench dearer (186 to 233 CPU-s at tt), and the acquisitions at ss run 295 and 270 ns without a ceiling (about 4 CPU-minutes more).

   The two-core run of 99fb62b took 1:21:55 and 154.1 CPU-minutes (9148.7 s user and 98.2 s system), 94 % of two cores, and ended SIGNOFF FAIL. loop_gain at tt waited for slots behind the loop bench's acquisitions and ran out of its 10 minutes, so the filter fault, with its row failing without the fault too, had nothing to catch. Every bench but logic and flow now gets 60 minutes. The run of c3634c0, with that change only, took 1:36:16 and 183.0 CPU-minutes (SIGNOFF OPEN with every failure on the pending list).

   Because two cores stay busy throughout, the wall time follows the CPU total, and 75 minutes needs about 141 CPU-minutes. The six acquisitions take 60, the vco bench 36, the faults 19 and the model bench 13. The cuts left that keep every row each lose a figure or a check: the vco bench's supply-jitter runs over one ripple period instead of two (about 4.7 CPU-minutes), the model bench's noise estimate at tt only, where its row is (about 1.6), and the loop's ripple over one period right after the lock window (about 2.5). Together they reach about 145, still over. We left the budget pending.

   A fifth round looked for what the acquisitions and the vco bench could still give without losing a row. KLU in place of ngspice's own sparse solver changed nothing: the first 20 ns of the N = 16 deck at tt took 50.7 CPU-s with SPARSE 1.3 and 52.2 with KLU, because 91 % of the time is the BSIM-CMG devices' load (3.7 Newton iterations a time point, ``.option acct`` over 12 ns). The step of that deck is already the 3.125 ps limit throughout (87800 points in 270 ns). The loop's ripple over two periods instead of three is not open as the TIE is read now, since the fit that takes out the tone's decaying step needs more than two periods of edges (19.8 ns of clk_buf's edges in 20 ns). A release aligned to the reference would cut every worst-phase settle (the model from the lock point with the phases aligned settles at once), but the specification asks for an acquisition with a phase error, so it was not taken. The 6.4 GHz supply-jitter runs of the vco bench now take 50 steps a cycle instead of 100. Against 200 steps at tt clk_buf read 1.962 against 1.988 ps at -40 C and 2.927 against 2.937 ps at 125 C, and clkout 2.201 against 2.285 ps and 3.057 against 3.041 ps (the bench's decks of the CI run of c3634c0 rerun at both steps, transistors), and each 50-step run took 59 to 61 CPU-s against about 100 at 100 steps. That is about 3.3 CPU-minutes a CI run. The 3.2 GHz runs keep 100 steps, since 50 read 0.15 ps high at clk_buf there.

   The clean-clone run of a7f2204 on two cores, with the lock across temperature (the lower middle preset, the settled regulator reads and the logic bench's drift cases) and the fifth round, took 1:37:38 and 186.3 CPU-minutes (11078.4 s user and 99.3 s system) on a day when the short benches ran about as slowly as for c3634c0. It ended SIGNOFF FAIL, because the loop bench at ff stopped (Loop bench, "Slow tail with a small pull-in"), so that bench's two acquisitions ran 160 and 230 ns and nothing after them. We left the budget pending.

   A sixth round tried the solver's tolerances and the flow. With vntol, reltol and abstol each loosened in turn on the N = 16 core deck at tt over its first 12 ns, ngspice's iterations fell from 14665 to 14256, 14083 and 13947, but each run still took about 46 CPU-s, since the time step stays at its 3.125 ps limit and every point still loads every BSIM-CMG device. The flow with its routing held to M5 took 360 CPU-s against 355 to 386 over M7 (``signoff sim`` flow), and with M4 its floorplan failed. Neither was kept. The acquisition from the predicted preset releases every run near its lock point, which shortens the ss acquisitions that set the bench's length (Loop bench, "Acquisition preset").

   The clean-clone run of 8f3d1df on two cores, with the acquisition from the predicted preset and the longer rerun of an unsettled tail, took 1:56:34 and 221.0 CPU-minutes (13146.5 s user and 113.1 s system) and ended SIGNOFF PASS. The ss acquisitions did shorten (265 and 290 ns kept, the loop bench at ss 1664 CPU-s against 1820 at a7f2204), but at tt the N = 16 acquisition ran twice, 230 and 290 ns, and the loop bench there took 2845 CPU-s against 1509, and the vco bench took 3420 CPU-s against 3024. The budget stays pending.

   The clean-clone run of 29bac32 on two cores, with loop_gain_ends and nothing else on the machine, took 1:33:59 and 179.7 CPU-minutes (10712.2 s user and 68.9 s system, 191 %) and ended SIGNOFF OPEN with every failure on the pending list. It ran on a fast day: the vco bench took 2422 CPU-s and the loop bench 4510 against 3420 and 6125 at 8f3d1df, and loop_gain_ends 867. The tt acquisition at N = 16 ran again one tail longer (685 and 819 CPU-s). At 191 % of two cores, 75 minutes needs about 143 CPU-minutes, so the budget stays pending.

Flow stopped at its time-out
   In the clean-clone run of 98e2203 on eight cores the flow bench started 32 minutes in, beside the loop bench's acquisitions, the model and loop_gain_ends benches at every corner and two block runs of ngspice outside CI, so about ten runs shared eight cores. It was stopped at its 20 minutes while writing its final reports, and ``flow_setup``, ``flow_hold`` and ``flow_route`` gave no value. The flow runs on one core, and the same flow took 1008 s of wall time and 881 CPU-s in the next run (f1786cc), with nothing outside CI running beside it. Its time-out only guards against a hung flow, so it is now 45 minutes. No figure or limit moved.
