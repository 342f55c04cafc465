Gyrel datasheet
===============

Gyrel is the core clock PLL of an accelerator tile. It synthesises 3.2 to 6.4 GHz in 800 MHz steps from a 400 MHz reference, on ASAP7 at 0.70 V (0.665 to 0.735 V) from -40 to 125 C. The ring runs from its own regulator, whose output follows the loop filter with a gain of 1.25, so ripple on the shared rail reaches the ring through the regulator's rejection. Every figure below names the run that made it and whether it comes from transistors (the schematic netlists in ngspice), the z-domain model, the RTL or the logic's layout. Nothing analog is drawn yet, so no figure comes from extraction.

The tables in ``doc/generated`` except the margins are written by ``make datasheet`` from one whole sign-off run (``make test``, which leaves ``build/signoff/gyrel``), and the first line of each names that run's commit and date. ``make datasheet RUNS=folder COMMIT=abc1234 DATE=2026-12-24`` reads another run folder. A figure that the run did not print reads "missing" in its table, and the script then lists it and exits with an error.

Overview
--------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - Specification
     - Figures
   * - Output frequency
     - 3.2 to 6.4 GHz in 800 MHz steps
     - `Corners`_ (``range_low``, ``range_high``, ``band_overlap``)
   * - Reference
     - 400 MHz
     -
   * - Divide ratios
     - N = 8 to 16 (divide by 2, then by 4 to 8)
     - `Corners`_ (``lock_ratio_8`` at N = 8, the lock rows at N = 16)
   * - Supply
     - 0.70 V, 0.665 to 0.735 V
     - `Corners`_ (tt at 0.70 V, ss at 0.665 V, ff at 0.735 V)
   * - Temperature
     - -40 to 125 C, with lock held from either end to the other
     - `Corners`_ (tt at 25 C, ss at 125 C, ff at -40 C, and both ends where a row has them), `Lock across temperature`_
   * - Lock
     - Cold start with band search and trim within 3 us (model), and lock on transistors within 10 ps over the last 20 reference cycles
     - `Corners`_ (``cold_start``, ``lock_typical``, ``lock_corners``, ``lock_ratio_8``)
   * - Supply-induced jitter
     - At most 8 ps peak-to-peak TIE for 20 mV peak to peak at 100 MHz on vdd (stretch 4 ps)
     - `Supply-induced jitter`_, `Load-step jitter`_
   * - Random jitter
     - At most 5 ps rms from 100 kHz to 100 MHz at 6.4 GHz, tt, an estimate
     - `Random jitter`_
   * - Reference spur
     - At most -35 dBc
     - `Reference spur`_
   * - Power
     - At most 15 mW at 6.4 GHz, tt, with the regulator and buffer
     - `Power`_
   * - Area
     - Not specified
     - `Area`_, an estimate

Corners
-------

The table gives every row of the specification and of the project at tt, ss and ff, as ``make test`` judged it. Where a row is read at both temperature ends, each corner shows the worse end, named in brackets, and the least margin is taken over corners and ends. The source follows the bench. The bandwidth and phase margin (loop_gain bench) and the random jitter and cold start (model bench) come from the z-domain model with parameters that the same bench measures on transistors at that corner. The bandwidth is the crossover of the sampled open loop, where its gain falls through 1, and the phase margin is read there. loop_gain measures only the bands that the search picks at each ratio and their neighbours, with the loop bench's own characterisation. ``model_agreement`` and ``model_agreement_step`` compare the model with the locked run on transistors. The logic rows are the RTL in Icarus and Verilator, and the flow rows the logic's layout from the OpenROAD flow. A stretch row gates nothing, and a row listed in ``signoff/pending`` is marked pending with the reason given there.

.. include:: generated/corners.rst

Supply-induced jitter
---------------------

The vco bench puts 20 mV peak to peak at 100 MHz on vdd with vctrl held at the lock point of the band that the search picks at that temperature, at both lock points and both temperature ends. The band and the lock vctrl come from the bench's own tuning curves, which it has just read at the same corner and temperature. It reads the peak-to-peak TIE at clk_buf, which the ``supply_jitter`` row judges, and at clkout after the buffer and its 40 fF spine. The buffer runs from vdd, so clkout adds the buffer's own delay change to what the ring makes. clkout has no row of its own and is shown beside clk_buf for comparison.

The loop bench repeats the ripple with the loop closed at 6.4 GHz (N = 16), after lock. The loop then takes out the slow part of the phase, but the ripple also reaches vctrl through the pump and the bias cell (design failure notes, Charge pump and Bias cell), which the held-vctrl run cannot show.

The table comes from the clean-clone CI run of c3634c0 on two cores. The psj bench that ran these runs before, at lock points from a search of its own, read every clk_buf figure within 0.07 ps of the vco bench at every corner and end, and clkout within 0.11 ps (design failure notes, vco and psj benches).

.. include:: generated/jitter.rst
   :end-before: .. random jitter by source

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is an estimate. The model bench takes the ring's impulse sensitivity from small charge kicks in one transient, and .noise of the ring, pump, regulator and filter resistor at their operating points in lock. It shapes each source by the model's loop at 6.4 GHz and integrates the phase noise from 100 kHz to 100 MHz. The reference has no spectrum of its own, so a budget of 1 ps rms is assumed for it and labelled so. The ``random_jitter`` row is specified at tt alone, and ss and ff are shown for comparison. The spectra by source are in each model run's ``phase_noise.json``, and ``make noise`` plots those at tt to ``doc/plots/phase_noise_tt.png``.

.. include:: generated/jitter.rst
   :start-after: .. random jitter by source

Reference spur
--------------

The ``ref_spur`` row reads the spur from the locked run itself. The loop bench fits the 400 MHz component of vctrl over the last reference cycles and turns it into a sideband through the ring's measured gain at the lock point. Beside it the bench predicts the spur from the pump's current over one reference period, as the specification asks. up turns on at the reference edge and dn at fdiv's, both turn off one reset width after the later edge, and the up and down currents are those the bench reads at the loop's pump code. The fundamental of that current goes through the filter's impedance at 400 MHz and the ring's gain. The two predictions differ in where the static offset's net charge goes. The leakage reading leaves it to a constant leakage, which has no fundamental. The on-time reading cancels it within the pulse, by the other switch staying on longer, which is how the switches' unequal on-times settle (design failure notes, PFD).

.. include:: generated/spur.rst

The leakage reading is an upper bound, and lies well above the simulation wherever the static offset is more than a picosecond or so. In the CI run of 8c6a568 the pump's current mismatch alone would have moved fdiv by only 0.05 to 0.35 ps (design failure notes, Loop bench), so most of each offset is not charge that the pump has to make up over the period, and the pulse that the leakage reading assumes is not there. The on-time reading is nearer but still high in most cases, because vctrl's charge cancels within each pulse better still than it assumes. In the same run vctrl at tt swung 82 uV within each period but held only 0.5 uV at 400 MHz.

A simulated spur above the on-time reading is not explained by the pump's currents and timing. In the table's run that is the case at ss, N = 16, with the simulation 20.8 dB above it (-57.6 against -78.4 dBc), and at ss, N = 8 by 2.7 dB. The CI run of a38928b, before the pump's off switches got their gate resistors, had 17.5 and 1.6 dB there, and the CI run of 8c6a568 11 dB at ss, N = 16 alone (-61.2 against -72.5 dBc). The prediction leaves out the switches' charge injection and clock feedthrough and any coupling from the dividers' supply current into vctrl, and we have not separated those in the locked run. Every corner still meets -35 dBc in simulation, with 22.6 dB to spare at worst (ss, N = 16) in the table's run.

Lock across temperature
-----------------------

A tile calibrates Gyrel at whatever temperature it wakes at, and then heats or cools by up to 165 C while it runs, so the band that the search picks must keep its lock inside the control range of 0.25 to 0.45 V at the other temperature end. The ring runs 1.21 to 1.30 times as fast cold as hot above the middle of the range at ff, so the drift is large and one-sided. Picked cold, a lock moves up by up to 90 mV of vctrl as the die heats, and picked hot it moves down by at most 30 mV. The band search therefore counts at a middle preset below the middle of the range, 0.3175 V at 0.7 V (45.36 % of vdd, 0.3016 V at 0.665 V and 0.3334 V at 0.735 V), which leaves the room where the drift needs it. The acquisition starts from the same preset. The low preset of the gain counts stays at 0.27 V, and the high one lies a PTAT span above it (below). The choice among the ring's temperature coefficient, a PTAT term in the regulator, a continuous fine trim and the lower preset was made on the tuning curves before anything was built, and is described in the design failure notes (Ring).

The vco bench picks each target's band at the middle preset from its own tuning curves at each temperature end, and reads the same band at the other end. The table gives each pick's lock vctrl at both ends and the least distance from 0.25 and 0.45 V (``band_drift``). The regulator's error is read with the regulator settled at the ends of each picked band's lock span, at both ends, with the running ring as its load (``reg_error``), and the largest overshoot after a 50 mV step between those levels is shown beside it. The error inside each span read between its ends' errors, so only the ends are held.

.. include:: generated/temperature.rst

The same bench at the four crossings of ``make crossings`` gives a band drift margin of 53.7 mV at ss, 0.665 V, -40 C, 50.0 mV at ff, 0.665 V, 125 C, 49.3 mV at ss with passives at 0.8 and 95.5 mV at ff with passives at 1.2, and a regulator error of 2.11, 2.04, 4.32 and 2.06 mV there (``signoff sim`` at 18458b4 with the crossings' settings, transistors).

The logic bench follows the drift in lock around the model. At ff the search and trim run at one end, the loop locks at N = 16, and the band curves, the pump's current and the presets then move to the other end over 4000 reference cycles (10 us), linearly between the vco bench's curves and the loop_gain_ends bench's sets at -40 and 125 C. Both ways the loop stays in band 5 with ``locked`` high and no loss, vctrl moves between 0.327 and 0.354 V, clkout stays within 0.05 % of 6.4 GHz, and the largest phase error during the ramp is 7.0 ps cold to hot and 6.2 ps hot to cold (logic bench, RTL on Icarus and Verilator around the model, ``signoff sim`` of ec5ed58). That error is the loop tracking a ramp that is far faster than a tile's.

The lower preset costs no area to speak of (the four preset switches grew by 44 fins in all) and no power in lock, since the preset's legs conduct only while hold is asserted. In lock the loop now sits 20 to 40 mV lower, where the ring's gain is higher. At tt the 6.4 GHz lock moved from band 5 at 0.362 V to band 7 at 0.309 V, where the gain is 35.3 instead of 26.2 GHz/V, which raises the random-jitter estimate from 3.49 to 4.42 ps (model bench at tt) and the locked loop's ripple TIE from 3.73 to 4.51 ps (loop bench at tt), and lowers the core's power from 1.41 to 1.12 mW (``signoff sim`` at ddf0dbd against the CI of c3634c0, design failure notes, Ring). At ss, 125 C the 3.2 GHz pick moved from band 2 at 0.330 V to band 3 at 0.306 V, and the supply-induced TIE there rose from 3.75 to 4.62 ps, which meets the 8 ps limit but misses the 4 ps stretch row. A preset of 0.335 to 0.345 V keeps that pick in band 2, but lies within 2.5 to 12.5 mV of 0.3475 V, where ff, -40 C picks band 3 again and the band drift misses, so 0.3175 V was kept.

The pump code is trimmed at the calibration temperature and then held while the loop is locked, so the loop's gain must not move with temperature after the trim. The ring's gain at the lock point is 1.6 to 2.0 times as high at -40 C as at 125 C in the bands that the search picks and their neighbours. The pump's reference therefore comes from a PTAT cell, ``gyrel_ptat``, whose current follows the absolute temperature (5 uA at 125 C at tt), and the gain count's high preset lies the same cell's PTAT span above the low one (0.16 V at 125 C at tt, through a copy of the low divider). The count difference then measures the ring's gain times a span that follows the reference, so the trim divides the reference's level out at the calibration temperature, and afterwards the reference's change cancels most of the ring's. Between -40 and 125 C the reference changes by 0.584, 0.589 and 0.583 at tt, ss and ff and the span by 0.585, 0.591 and 0.583, against 0.586 for T, with a sigma of 0.010 to 0.012 on the reference's ratio over 20 seeds of an assumed threshold mismatch (``make ptat``, transistors, ``doc/ptat.csv``). The loop_gain_ends bench runs loop_gain's characterisation at both ends of each corner and reads the crossover and phase margin at each end with the band and code that the logic picks there and at the other end. After a trim at the other end the loop crosses over at 13.77 to 16.83 MHz at tt, 13.10 to 16.09 MHz at ss and 13.37 to 18.42 MHz at ff, with a least phase margin of 64.29, 65.87 and 57.06 deg (rows ``bandwidth_ends_low``, ``bandwidth_ends_high`` and ``phase_margin_ends``, ``signoff sim`` of the benches of 0958b79, model from transistor block runs). The design and the attempts before it are in the design failure notes (Loop gain across temperature).

.. list-table:: Crossover (MHz) and least phase margin (deg) over N = 8 to 16 at each end, by the end where the logic calibrated (loop_gain_ends at 0817619, ``signoff sim``, model from transistor block runs)
   :header-rows: 1

   * - Corner
     - At -40 C, calibrated at -40 C
     - At 125 C, calibrated at 125 C
     - At 125 C, calibrated at -40 C
     - At -40 C, calibrated at 125 C
   * - tt
     - 16.7 to 17.8, 65.9
     - 16.8 to 18.1, 65.6
     - 9.8 to 10.8, 60.1
     - 28.7 to 30.7, 64.8
   * - ss
     - 15.7 to 16.8, 67.5
     - 15.7 to 17.3, 65.5
     - 8.9 to 10.3, 63.7
     - 26.2 to 28.3, 63.4
   * - ff
     - 17.7 to 19.4, 60.8
     - 17.9 to 19.2, 61.1
     - 10.2 to 11.6, 51.7
     - 31.3 to 33.1, 63.0

Acquisition from the predicted preset
-------------------------------------

After the band search and the gain counts the logic holds vctrl at a code of a 64-step ladder from 34 to 68 % of vdd, which it predicts from the two counts as the voltage where fdiv would count 20 N, and releases the loop from there. The table gives the z-domain model's worst settle to 10 ps over 64 start phases of fdiv from that code and from the middle preset, at every corner, ratio, temperature end and end of the passives, with the loop bench's acquisition length for each (``make settle-table``, model only, from the clean-clone CI run of 1267ffd at 86b487b). From the predicted code the release lies -1.8 to +2.8 % off the target at every corner, where the middle preset leaves up to -17.4 % (ss, N = 16, 125 C). The worst settle falls from 231.2 to 186.3 ns there, and at ff, N = 8 with the passives at 1.2 from 213.8 to 143.8 ns at -40 C.

.. include:: generated/settle.rst

The ladder steps by 0.34 vdd / 63, 3.78 mV at 0.7 V, which at tt's gain at the 6.4 GHz lock point (35.3 GHz/V, section Temperature) is 2.1 % of 6.4 GHz, so the rounding alone can leave up to about 1 % at release. On transistors the loop bench locks from the predicted code at every corner and crossing. The table gives the code, the ring's frequency at release against the target (the pull-in that is left), the settle to 10 ps after release (the lock time) and the acquisition's kept length. The corners come from the clean-clone CI run of 8f3d1df (``signoff run``, schematic netlists), the crossings from ``make crossings`` at 2917f4e and the hot run from ``make hot-from-cold`` started at bfabc98.

.. list-table::
   :header-rows: 1

   * - Where
     - N
     - Code
     - Release off target
     - Settle to 10 ps
     - Kept length
     - Lock error
   * - tt
     - 16 / 8
     - 19 / 23
     - +0.34 / 0.00 %
     - 103.8 / 96.3 ns
     - 290 (one longer run) / 230 ns
     - 2.13 / 1.07 ps
   * - ss
     - 16 / 8
     - 31 / 20
     - -0.55 / -1.56 %
     - 131.3 / 111.3 ns
     - 265 / 290 ns
     - 5.14 / 0.88 ps
   * - ff
     - 16 / 8
     - 20 / 17
     - +1.09 / -0.19 %
     - 78.8 / 81.3 ns
     - 230 / 230 ns
     - 2.62 / 4.42 ps
   * - ss, 0.665 V, -40 C
     - 16 / 8
     - 27 / 20
     - -0.66 / -2.41 %
     - 128.8 / 161.3 ns
     - 275 / 290 ns
     - 1.40 / 1.81 ps
   * - ff, 0.665 V, 125 C
     - 16 / 8
     - 17 / 25
     - +0.27 / -0.50 %
     - 86.3 / 76.3 ns
     - 290 (one longer run) / 230 ns
     - 1.97 / 0.20 ps
   * - ss, passives 0.8
     - 16 / 8
     - 31 / 20
     - -0.14 / -1.13 %
     - 103.8 / 81.3 ns
     - 230 / 230 ns
     - 4.93 / 1.13 ps
   * - ff, passives 1.2
     - 16 / 8
     - 20 / 17
     - +0.56 / -0.59 %
     - 136.3 / 198.8 ns
     - 265 / 325 (one longer run) ns
     - 4.88 / 5.35 ps
   * - ff, 125 C, calibrated at -40 C
     - 16 / 8
     - 20 / 17
     - -8.88 / -12.1 %
     - not judged
     - 416 (two longer runs, stopped) / 315 ns
     - not judged

At every corner and crossing the release lies within -2.4 to +1.1 % of the target, against the 1 % aimed at, and the loop settles within 200 ns. The slow, cold crossing at N = 8 is the furthest off, since the line through the two gain counts bends least well there. A tile calibrated at -40 C and run at 125 C at ff is released 8.9 % and 12.1 % low. The loop bench stopped that run on its tail check at N = 16 after both longer runs. Read by hand from the kept deck, the error settles within 10 ps about 170 ns after release and lies at 0.27 to 0.30 ps at the end, and N = 8 ends on 0.94 ps, but the bench judged neither ratio and the reference spur there is not read (design failure notes, Loop bench).

Margins at doubled wire loads
-----------------------------

Every net carries its estimated wire load times wire_scale, which is 1 at every corner, and ``make margins`` runs the pump, vco, model and loop benches on transistors at tt, ss and ff with wire_scale at 1 and again at 2. For each binding row the table gives the worst figure over corners and temperature ends at each setting, and the least fraction of the row's margin (the distance from figure to limit) that is kept when the loads double. A row that still meets its limit but keeps under a fifth of its margin is marked so, and every corner's figures are in ``doc/margins.csv``.

.. include:: generated/margins.rst

The pump and loop rows come from ``make margins`` at 61ea1dd, with the pump's off switches behind their gate resistors, and the others from the earlier runs that ``doc/margins.csv`` names. With doubled wire loads ``pump_mismatch`` misses at ff (2.008 % against 2 %), in the pulsed check at 0.45 V. The gate resistors' delay grows with the wire on the off switches' gates, and at ff the longer delay lets the widened down pulse deliver more. The row is met at every corner and crossing with the loads as estimated, and the trade between this case and the slow, cold crossing is described in the design failure notes (Charge pump).

Regulator rejection
-------------------

The ring draws its supply from gyrel_reg, so ripple on vdd reaches the ring only through what the regulator passes to vreg. The supply-jitter budget assumes -30 dB from vdd to vreg at 100 MHz.

We measure it on transistors at every corner and at both temperature ends, at the 3.2 and 6.4 GHz lock points. The band is the one the search picks at that temperature, and the ring is read at the lock vctrl and 20 mV either side. ngspice finds no operating point with the ring in place, so the .ac from vdd to vreg runs with the ring replaced by its measured incremental load, the slope of its current against vreg and its average capacitance. That conductance is 2.7 to 4.0 times I / vreg. A transient with the ring running at the lock vctrl and 10 mV peak to peak at 10 MHz and at 100 MHz on vdd checks each point, and agrees with the .ac within 0.5 dB at both tones. ``make rejection`` runs the 12 cases and writes the sweep from 1 MHz to 1 GHz, 20 points a decade, with the transient checks beside it, to ``doc/rejection.csv`` and ``doc/plots/rejection.png``. The figures below come from its run at commit 05b1063.

.. list-table:: vdd to vreg at the lock points, transistors (.ac with the ring's measured load, checked by transients)
   :header-rows: 1

   * - Corner
     - Temperature
     - Lock
     - Band, vctrl
     - At 100 MHz
     - Transient
     - Against -30 dB
     - Weakest, 1 MHz to 1 GHz

   * - tt
     - -40 C
     - 3.2 GHz
     - 0, 332 mV
     - -42.9 dB
     - -43.0 dB
     - met by 12.9 dB
     - -33.1 dB at 631 MHz
   * - tt
     - -40 C
     - 6.4 GHz
     - 5, 344 mV
     - -42.4 dB
     - -42.5 dB
     - met by 12.4 dB
     - -32.8 dB at 631 MHz
   * - tt
     - 125 C
     - 3.2 GHz
     - 1, 337 mV
     - -43.4 dB
     - -43.7 dB
     - met by 13.4 dB
     - -42.8 dB at 45 MHz
   * - tt
     - 125 C
     - 6.4 GHz
     - 6, 342 mV
     - -35.4 dB
     - -35.6 dB
     - met by 5.4 dB
     - -35.4 dB at 89 MHz
   * - ss
     - -40 C
     - 3.2 GHz
     - 1, 334 mV
     - -42.7 dB
     - -42.9 dB
     - met by 12.7 dB
     - -36.5 dB at 447 MHz
   * - ss
     - -40 C
     - 6.4 GHz
     - 7, 323 mV
     - -41.0 dB
     - -41.1 dB
     - met by 11.0 dB
     - -37.0 dB at 398 MHz
   * - ss
     - 125 C
     - 3.2 GHz
     - 2, 332 mV
     - -45.8 dB
     - -46.2 dB
     - met by 15.8 dB
     - -42.0 dB at 22 MHz
   * - ss
     - 125 C
     - 6.4 GHz
     - 7, 339 mV
     - -35.0 dB
     - -35.3 dB
     - met by 5.0 dB
     - -33.7 dB at 63 MHz
   * - ff
     - -40 C
     - 3.2 GHz
     - 0, 316 mV
     - -44.3 dB
     - -44.5 dB
     - met by 14.3 dB
     - -30.8 dB at 794 MHz
   * - ff
     - -40 C
     - 6.4 GHz
     - 3, 379 mV
     - -43.4 dB
     - -43.5 dB
     - met by 13.4 dB
     - -28.5 dB at 891 MHz
   * - ff
     - 125 C
     - 3.2 GHz
     - 0, 347 mV
     - -42.4 dB
     - -42.6 dB
     - met by 12.4 dB
     - -40.9 dB at 501 MHz
   * - ff
     - 125 C
     - 6.4 GHz
     - 5, 355 mV
     - -36.6 dB
     - -36.7 dB
     - met by 6.6 dB
     - -35.9 dB at 158 MHz

Every lock point meets -30 dB at 100 MHz. The least margin is at 125 C in the 6.4 GHz band, -35.0 dB at ss and -35.4 dB at tt, where the regulator's loop crosses over at only 95 to 145 MHz. There the rejection is -37 to -39 dB at low frequencies and weakest at 60 to 160 MHz. At -40 C the loop crosses over at 190 to 550 MHz, so the rejection is -41 to -44 dB at 100 MHz and weakest at 0.4 to 0.9 GHz.

One case misses -30 dB within the sweep. At ff, -40 C in the 6.4 GHz band the rejection is weaker than -30 dB from about 600 MHz to the end of the sweep at 1 GHz, with -28.5 dB at 891 MHz. The budget is set at 100 MHz, and the TIE that a tone causes falls as 1 / fm, so ripple at 891 MHz costs about an eighth of what the same ripple at 100 MHz would cost at -30 dB. Ripple near 0.9 GHz still reaches this ring 1.5 dB stronger than the budget's figure.

Load-step jitter
----------------

A tensor array next to the tile can go from clock-gated idle to full rate within a few nanoseconds. Its current step rings the shared rail, and the ring sees that both through the regulator and through its own devices on vdd. ``make load-step`` turns such a step into TIE at clk_buf and clkout with the z-domain model, from figures measured on transistors.

The step is typed in, with the reason for each number, in ``tests/cases/load_step.toml``. The array draws 2 A more for 1 us, ramping in 2 ns, through 20 pH of package inductance with 100 nF of on-die decoupling and 5 mOhm in the path. The rail resonates at 112.5 MHz with a Q of 2.8. vdd first droops by 29 mV (4.1 % of 0.7 V), rings, sits 10 mV low through the burst and overshoots by 19 mV when the array stops.

For each corner, lock point and temperature end the script follows vdd's change through these steps:

1. vreg follows through the regulator's rejection from ``doc/rejection.csv``, interpolated in log frequency and held at its end values outside 1 MHz to 1 GHz. The sweep gives only the magnitude, so we use the minimum phase that goes with it.
2. The ring's frequency moves by S times vreg's change, with S as the vco bench prints it at that lock point and temperature, and by a direct share of vdd's change (below).
3. The phase that follows is left at 1 / (1 + L), where L is the model's sampled open loop in the band and at the pump code that the logic picks, from the model bench's parameters at the corner's own temperature. Above 200 MHz, where the loop has little gain, L is the continuous loop with half a reference period of delay.
4. clk_buf adds the delay change of the ring's output stage, and clkout adds the buffer's.

The direct share and the two delays come from the vco bench's own ripple runs (20 mV peak to peak at 100 MHz with vctrl held). The figures below were fitted to the same runs made by the psj bench, before it was folded into the vco bench. clk_buf's TIE, less what vreg's measured waveform explains through S, is fitted by a frequency term and a delay term in vdd, and the clk_buf to clkout delay by a slope against vdd. Over the 12 runs the fit leaves 0.004 to 0.27 ps rms.

.. list-table:: The ring's paths from vdd, fitted to the psj bench's ripple runs (transistors)
   :header-rows: 1

   * - Path
     - Over corners, lock points and temperature ends
   * - Ring frequency, straight from vdd
     - 0.012 to 0.055 of its frequency a volt
   * - Ring frequency through vreg (S)
     - 2.6 to 5.3 a volt of vreg
   * - Delay to clk_buf
     - -0.028 to -0.073 ps/mV
   * - Delay from clk_buf to clkout
     - -0.035 to -0.088 ps/mV

.. list-table:: Peak-to-peak TIE under the load step, at the worse temperature end (model)
   :header-rows: 1

   * - Corner
     - Lock
     - Worse end
     - clk_buf
     - clkout
     - Through vreg alone
   * - tt
     - 3.2 GHz
     - 125 C
     - 10.9 ps
     - 12.5 ps
     - 4.2 ps
   * - tt
     - 6.4 GHz
     - 125 C
     - 16.3 ps
     - 17.1 ps
     - 8.0 ps
   * - ss
     - 3.2 GHz
     - 125 C
     - 14.3 ps
     - 16.1 ps
     - 4.7 ps
   * - ss
     - 6.4 GHz
     - 125 C
     - 21.0 ps
     - 21.3 ps
     - 10.8 ps
   * - ff
     - 3.2 GHz
     - -40 C
     - 8.4 ps
     - 10.0 ps
     - 4.0 ps
   * - ff
     - 6.4 GHz
     - 125 C
     - 12.5 ps
     - 13.3 ps
     - 6.2 ps

The figures come from ``make load-step`` at commit 4ae5802, which read the model and psj benches' run folders of the clean-clone CI run of commit 8c6a568 and the rejection sweep of commit 05b1063. The circuits have not changed since 8c6a568. Every case, both temperature ends included, is in ``doc/load_step.csv``, and ``doc/plots/load_step.png`` shows vdd and the TIE of the largest case.

Most of each figure comes from the 10 mV that the rail stays low, not from the ringing. At tt, 125 C, 6.4 GHz that drop alone gives 12.5 of the 16.3 ps, because it moves the ring's frequency and the loop takes about 100 ns to pull the phase back. The path straight from vdd into the ring makes the figures two to three times those through vreg alone. Except at ff, 3.2 GHz it is the larger of the two below 30 to 130 MHz, where the regulator rejects more. One tone cannot tell a frequency path from a delay that lags vdd, so we take that share as frequency, which is the worse reading for a step.

The model leaves out the ripple that reaches vctrl from vdd through the pump and the bias cell (design failure notes, Charge pump). With the specification's 20 mV at 100 MHz in place of the step, the same chain gives 2.8 and 3.4 ps at clk_buf at tt (-40 and 125 C), 3.5 ps at ss, 125 C and 1.9 ps at ff, -40 C, all at 6.4 GHz, against 4.0, 5.6 and 4.4 ps from the loop bench's locked ripple run on transistors (tt, ss and ff, same CI run). The load-step figures are low by whatever that path adds to a step, which we have not estimated.

Power and area
--------------

Power
~~~~~

The whole core's power is measured by the loop bench on transistors at tt, locked at 6.4 GHz, as vdd's average current over the last reference cycles times vdd. It includes the regulator, the ring, the dividers, the pump, the bias cell and the buffer with its spine, but not the control logic, which is not in the transistor deck. Only the ring core's share is measured on its own, by the vco bench, which reads the ring's current from vreg at both temperature ends. Because the regulator's pass device drops the rest of vdd, that current costs its value times vdd. 25 C lies between the two ends, and we interpolate linearly.

The other blocks are estimates, listed in ``benches/power_blocks.toml`` with the reason for each number. The bias, regulator and pump draw DC currents set by their mirrors from the bias cell's 5 uA outputs. The regulator's bleed depends on the band, so the script takes the band that the loop picked. The pump's current at the loop's code comes from the model bench's pump table, since the up and down sources carry it at all times. The switched blocks are taken as C V^2 f at their input clock, with an assumed switched capacitance a fin for gate and junction together and each local wire's load, both given in the table's title. Every node is taken to toggle once a cycle, which errs high for the dividers. The sum of the blocks is set against the measured whole. The estimates are rough, so only a gap of more than about a quarter of the whole would point to a block that is missing or misjudged.

Area
~~~~

Nothing is drawn, so the area is an estimate from each cell's netlist as the run used it. A transistor takes its fins plus two at the 27 nm fin pitch, by its gates plus two at the 54 nm gate pitch. ASAP7 draws every gate at 20 nm, so a longer device is counted as that many gates in series (an 80 nm ring device as four). The devices' sum is doubled for wells, taps and routing. Wire loads in the netlists are not devices and are left out.

ASAP7 has no MIM capacitor, so every capacitor is either a MOS capacitor or a metal finger (MOM) capacitor. A MOS capacitor needs its channel on a fixed node, so every capacitor with one end on vss or vdd is taken as MOS, and the floating ones as MOM. That makes the 80 pF on vreg (decoupling), the filter's 9.4 and 0.33 pF, the pump's 0.25 pF hold capacitor and the bias cell's 0.15 pF MOS capacitors. The regulator's 0.4 pF gate network, the pump's 0.5 pF damping capacitor and the ring's three 10 fF coupling capacitors are MOM. We assume 10 fF/um2 for a MOS capacitor. A thin-gate FinFET has roughly 30 to 40 fF/um2 of gate over each fin's wetted width, and the fins give about twice the footprint, so 10 fF/um2 leaves room for contacts, gate cuts and a well tie. For MOM we assume 2 fF/um2, which fingers stacked over the lower metals at ASAP7's 36 to 48 nm pitches reach comfortably. The filter's 9.4 pF sits at 0.25 to 0.45 V, near the threshold of an inversion capacitor, so it must be an accumulation-mode MOS capacitor or it would change with vctrl. As MOM it would take five times the area.

The kit has no resistor device either, and our netlists use ideal resistors. We assume a 500 Ohm a square strip 100 nm wide at 200 nm pitch, as a gate-metal or thin-film resistor would give on a process of this kind. The resistors' area is small against the capacitors' at any plausible sheet resistance.

The logic's area is the die area that the flow bench prints (``flow.area_um2``) from the OpenROAD flow, with its cell area beside it. A run without a flow bench shows it as missing. ``make datasheet LOGIC_AREA=build/flow`` then reads it from the flow's own report.

.. include:: generated/power_area.rst

The 80 pF on vreg is most of the analog area, and the filter's C1 most of the rest.

Crossings
---------

The three corners pair slow transistors with a hot die, a low supply and large passives, and fast transistors with a cold die, a high supply and small passives. The specification's ranges allow the other pairings too, so ``make crossings`` runs the shortest bench of each block and the loop bench once more, outside CI, at four of them. The pump and pump_offsets benches cover the PFD, pump, filter and bias cell, the vco bench covers the bias cell, regulator, ring, dividers and buffer, the loop_gain bench reads the bandwidth and phase margin, the model bench measures every block again and runs the cold start, and the loop bench locks the whole core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd
     - Temperature
     - res_scale and cap_scale
     - Benches
   * - Slow and cold
     - ss
     - 0.665 V
     - -40 C
     - 1.2
     - loop, pump, pump_offsets, vco, loop_gain, model
   * - Fast and hot at low supply
     - ff
     - 0.665 V
     - 125 C
     - 0.8
     - loop, pump, pump_offsets, vco, loop_gain, model
   * - Small passives, slow transistors
     - ss
     - 0.665 V
     - 125 C
     - 0.8
     - loop, pump, pump_offsets, vco, loop_gain, model
   * - Large passives, fast transistors
     - ff
     - 0.735 V
     - -40 C
     - 1.2
     - loop, pump, pump_offsets, vco, loop_gain, model

Every crossing fixes the temperature. The vco rows normally run their bench once at each temperature end, and a temperature given to ``signoff sim`` with ``--at`` takes the place of that list, so the vco bench runs once and still reads its band drift at the other end (125 C for the slow and cold case, -40 C for the others). The vco bench reads the supply jitter at every crossing, and the loop bench, the pump_offsets bench and the loop_gain bench run there too. The loop bench locks from the preset that the logic's rules predict at each crossing, each acquisition as long as its length rule gives with no ceiling, and an acquisition whose last 24 cycles still drift is run again one tail longer.

The table gives each binding row's figure at every crossing, all on transistors (schematic netlists, ``signoff sim``). The figures come from ``make crossings`` at commit 2917f4e, 24 runs that took 250 CPU-minutes with four at once, while one run of ``make hot-from-cold`` shared the machine. ``doc/crossings.csv`` holds every row, stretch rows included, with its margin.

.. include:: generated/crossings.rst

The table and ``doc/crossings.csv`` come from before the PTAT reference. ``make crossings`` was started again with the PTAT cell at 097be2e and stopped by hand after 16 of its 24 runs, to leave the machine to CI, so they were not written again. In the runs that finished every binding row holds (``signoff sim`` through ``make crossings``, transistors). At ff, 0.665 V, 125 C all six benches ran: the loop locks with 2.14 and 0.18 ps at N = 16 and N = 8, the bandwidth after trim is 16.28 to 16.80 MHz with 60.16 deg, ``band_drift`` 49.97 mV and ``reg_error`` 2.04 mV. At ss, 0.665 V, -40 C the loop (1.78 and 1.67 ps), loop_gain (14.37 to 14.55 MHz, 67.45 deg), vco (53.74 mV, 2.11 mV) and pump_offsets (6.25 %) ran, and the pump and model benches stopped on an operating point, which bfbeec1 mends. Run alone at bfbeec1 there, the pump reads 1.95 % and settles its servo in 56.5 ns, and the model bench reads a cold start of 2.555 us and a random-jitter estimate of 5.46 ps, over the 5 ps that the specification sets at tt alone. At ss with passives at 0.8 the loop (4.76 and 0.96 ps), pump (1.10 %) and pump_offsets (9.29 %, against 10 %) ran. The loop at ff with passives at 1.2 and the other benches at ss with passives at 0.8 did not run. The stretch rows ``model_agreement_step`` (20.44 % at ss, 0.665 V, -40 C) and ``static_phase_error`` (4.78 ps at ss with passives at 0.8) miss.

Every bench runs through at every crossing, and every binding row holds, ``band_drift`` (49.3 to 95.5 mV) and ``reg_error`` (2.04 to 4.32 mV) included. The loop locks at all four: the lock error reads 1.40, 1.97, 4.93 and 4.88 ps at N = 16 and 1.81, 0.20, 1.13 and 5.35 ps at N = 8 (ss, 0.665 V, -40 C; ff, 0.665 V, 125 C; ss with passives at 0.8; ff with passives at 1.2). Two acquisitions were run again one tail longer: N = 16 at ff, 0.665 V, 125 C, kept at 290 ns, and N = 8 at ff with passives at 1.2, kept at 325 ns. The stretch row ``static_phase_error`` misses at ss with passives at 0.8 (4.94 ps) and at ff with passives at 1.2 (4.53 ps), against 3 ps, as it does at the ss corner.

Earlier runs missed rows or stopped at some crossings, and these were mended:

- At ss, 0.665 V, -40 C ``pump_mismatch`` read 2.44 %, from charge gained at the switching edges, and ``pump_mismatch_offsets`` 10.3 %, from a held current read during its ringing (``make crossings`` at 54d85dd). With gate resistors on the pump's off switches and the held current read after its ringing they read 1.66 % and 5.16 %.
- The pump bench's seeded decks stopped at ss, -40 C, and the servo's settling missed at ff, -40 C with passives at 1.2 (46.2 ns now, 109 ns before C64 went to 0.125 pF).
- The model bench stopped at ss, -40 C and at ff with passives at 1.2.
- ``band_drift`` missed at ff with passives at 1.2 (-10.8 mV) and ``reg_error`` at ff, 0.665 V, 125 C and at ss with passives at 0.8 (5.75 and 7.14 mV) at 61ea1dd, before the lower middle preset and the settled regulator reads (section Temperature).
- At 0176937 the loop bench stopped at ff, 0.665 V, 125 C and at ff with passives at 1.2, where the last 24 cycles of one acquisition still drifted at the length the rule gave. The longer rerun answers it.

The design failure notes (Charge pump, Model bench and Loop bench) describe each. The random-jitter estimate that the model bench prints in this run reads 5.07 ps at ss, 0.665 V, -40 C, over the 5 ps that the specification sets at tt alone, and 3.28 to 4.31 ps at the other three crossings.

Of the binding rows, the closest are ``bandwidth_high`` at ff, 0.665 V, 125 C (18.49 MHz against 20 MHz), ``reg_rejection`` at ss with passives at 0.8 (-32.8 dB against -30 dB) and ``phase_margin`` there (60.9 deg against 55 deg). Each case is described in ``doc/failures.rst`` under its block.
