# Gyrel

Gyrel is the core clock PLL of an accelerator tile. It synthesises 3.2 to 6.4 GHz in 800 MHz steps from a 400 MHz reference, on ASAP7 FinFETs at 0.70 V (0.665 to 0.735 V) from -40 to 125 C. It is an integer-N charge-pump PLL whose three-stage inverter ring runs from its own regulator. The regulator's output follows the loop-filter voltage with a gain of 1.25, so ripple on the shared rail reaches the ring only through the regulator's rejection. Gyrel is a pre-layout design on the kit's predictive models. Resistors and capacitors are ideal, and every net carries an estimated wire load.

```
 ref ──► PFD ──up/dn──► CP ──► LF ──vctrl──► REG ──vreg──► RING core ──► restore ──clk_buf──► BUF ──► clkout (40 fF spine)
          ▲                                                                  │
          └── fdiv ◄── DIVN (÷4..8) ◄── DIV2 (÷2) ◄──── restore ◄──clk_div───┘
 BIAS: amplifier tails and regulator bias (V/R), regulator bleed, vctrl presets; PTAT: pump reference, high preset's span
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 097be2e on eight cores (`signoff run signoff/gyrel.toml` whole, 2026-12-26), with the model bench at ff from `signoff sim` at bfbeec1. That run ended SIGNOFF FAIL on two runs only, both an operating point that ngspice did not find with the PTAT cell beside the bias cell: the model bench's regulator noise deck at ff, which left `cold_start` without its ff figure, and the pump's pulsed deck at ff under the servo fault, which left that fault uncaught. bfbeec1 gives the noise deck the shunt the other decks have and runs a pump deck without an operating point again with 1 GOhm, and its model bench at ff met both rows there. Every other row was met at every corner, the three rows at the other temperature end among them, and three stretch rows missed at ss (below). Transistor figures come from the schematic netlists that xschem writes (and the hand-written gyrel_ptat), simulated in ngspice. The analog cells are not drawn as layout, so no figure comes from extraction; the logic's slack and routing come from its OpenROAD layout. Where a row is judged at both temperature ends, the worse end is given. The datasheet (`doc/datasheet.rst`) gives every row with its margin (section Corners) from the same run, the supply-induced jitter at clk_buf and clkout, the random-jitter estimate by source, the spur predicted against the simulated one, power by block and area, and the margins at doubled wire loads, the rejection sweep, the load step and the crossings, each with the run it comes from.

| Row | Bench, source | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Lowest frequency (`range_low`) | vco, transistors | at most 3.2 GHz | 1.79 GHz | 1.54 GHz | 2.02 GHz |
| Highest frequency (`range_high`) | vco, transistors | at least 6.4 GHz | 9.79 GHz | 8.78 GHz | 10.45 GHz |
| Band overlap (`band_overlap`) | vco, transistors | at least 5 % | 77.9 % | 80.3 % | 69.7 % |
| Pump mismatch, no offsets (`pump_mismatch`) | pump, transistors | 2 % | 1.20 % | 1.28 % | 0.83 % |
| Pump mismatch, worst-direction offsets | pump_offsets, transistors | 10 % | 4.26 % | 6.31 % | 5.32 % |
| Pump mismatch, worst of 16 seeds | pump_offsets, transistors | 10 % | 1.01 % | 1.02 % | 1.31 % |
| Lock at N = 16 from the predicted preset (`lock_typical`, `lock_corners`) | loop, transistors | 10 ps | 2.04 ps | 5.08 ps | 2.72 ps |
| Lock at N = 8 (`lock_ratio_8`, own row) | loop, transistors | 10 ps | 0.84 ps | 0.67 ps | 4.56 ps |
| Reference spur (`ref_spur`) | loop, transistors | -35 dBc | -89.6 dBc | -70.2 dBc | -85.6 dBc |
| Power at 6.4 GHz (`power`, tt only) | loop, transistors | 15 mW | 1.14 mW |  |  |
| Model against transistors, bandwidth (`model_agreement`) | loop, model and transistors | 25 % | 6.5 % | 10.9 % | 3.8 % |
| Model against transistors, step (stretch, missed at ss) | loop, model and transistors | 20 % | 10.1 % | 21.0 % | 6.9 % |
| Static phase error, fitted to the settling tail (stretch, missed at ss) | loop, transistors | 3 ps | 2.10 ps | 5.67 ps | 2.72 ps |
| Supply-induced TIE at clk_buf (`supply_jitter`; stretch 4 ps, missed at ss) | vco, transistors | 8 ps | 2.95 ps | 4.63 ps | 2.39 ps |
| Locked loop with supply ripple, TIE at clk_buf (`loop_ripple`, own row) | loop, transistors | 8 ps | 2.83 ps | 4.06 ps | 2.59 ps |
| Sideband at half the reference, N = 16 and N = 8 (`half_ref_spur`, `half_ref_spur_n8`, own rows) | loop, transistors | -60 dBc | -119.5, -112.9 dBc | -97.5, -112.6 dBc | -123.7, -90.5 dBc |
| Bandwidth after trim (open-loop crossover), least and most (`bandwidth_low`, `bandwidth_high`) | loop_gain, model from transistor block runs | 12 to 20 MHz | 14.8 to 15.3 MHz | 14.4 to 15.9 MHz | 15.0 to 16.0 MHz |
| Least phase margin (`phase_margin`) | loop_gain, model from transistor block runs | 55 deg | 65.2 deg | 65.8 deg | 58.6 deg |
| Bandwidth at either temperature end after the trim at the other, least and most (`bandwidth_ends_low`, `bandwidth_ends_high`, own rows) | loop_gain_ends, model from transistor block runs | 12 to 20 MHz | 13.8 to 16.8 MHz | 13.1 to 16.1 MHz | 13.4 to 18.4 MHz |
| Least phase margin there (`phase_margin_ends`, own row) | loop_gain_ends, model from transistor block runs | 55 deg | 64.3 deg | 65.9 deg | 57.1 deg |
| Random jitter, 100 kHz to 100 MHz, an estimate (`random_jitter`, tt only) | model | 5 ps | 4.74 ps |  |  |
| Cold start (`cold_start`) | model and RTL on Icarus | 3 us | 2.56 us | 2.56 us | 2.56 us (bfbeec1) |
| Pump servo settling (`pump_servo_settle`, own row) | pump, transistors | 80 ns | 30.0 ns | 29.3 ns | 26.5 ns |
| Divider margin over the saturated ring (own row) | vco, transistors | at least 0 % | at least 94.9 % | at least 77.2 % | at least 94.9 % |
| Band drift between temperature ends (`band_drift`, own row) | vco, transistors | at least 0 mV | 48.6 mV | 49.1 mV | 66.8 mV |
| Regulator loop phase margin (own row) | vco, transistors and .ac | 45 deg | 62.2 deg | 64.3 deg | 54.8 deg |
| vreg against 1.25 vctrl, settled (`reg_error`, own row) | vco, transistors | 5 mV | 2.52 mV | 2.24 mV | 1.85 mV |
| Regulator rejection at 100 MHz at lock (own row) | vco, transistors and .ac | -30 dB | -35.6 dB | -35.0 dB | -36.6 dB |
| Logic bench failures, unknown outputs after reset | logic, RTL | 0 | 0, 0 |  |  |
| Worst setup and hold slack, slow and fast, 5 % derate (`flow_setup`, `flow_hold`) | flow, layout | at least 0 ns | 52.8 ps, 16.7 ps |  |  |
| Routing violations (`flow_route`) | flow, layout | 0 | 0 |  |  |

The logic bench's failures, lint and reset figures are those of the run, whose drift cases still held the pump and presets of the cold end; the drift figures of the logic now in the repository are in `doc/logic.rst`. Three of the four faults were caught in the same run: the logic's lock without the running difference (logic bench), the filter resistor (phase_margin, on loop_gain) and fdiv's period typed in ns in the logic's constraints (flow_setup). The pump servo's input flavour was not, as above. The rows still open are listed with their reasons in `signoff/pending`, which CI prints. The acquisition at tt in `doc/plots/lock_tt.png`, the tuning curves in `doc/plots/tuning_tt.png` and the phase noise by source in `doc/plots/phase_noise_tt.png` come from earlier runs (the clean-clone CI of 8f3d1df and `signoff sim` runs at tt on 2026-12-22), before the PTAT reference, and were not drawn again.

## Simulation cost

CI must end within its 120 minutes on a machine of 2 cores that runs the same benches 1.2 to 1.5 times slower than this one. Its budget is therefore the wall time of `.ci/run` on a clean clone confined to two cores of this machine (`taskset -c 0,1 bash .ci/run`, empty HOME, nothing else running), at most 75 minutes. The benches size their shared pool of ngspice runs from the affinity mask, so such a run starts two at a time, as a 2-core machine would. The budget is not met yet (`signoff/pending`, ci-cpu).

| Clean-clone run | Cores | Wall time | CPU-minutes (user and system, `/usr/bin/time -v`) | Verdict |
|---|---|---|---|---|
| 097be2e (the PTAT reference, the third gain count and the preset reads) | 8 | 1:05:04 | 249.3 (14866.1 s and 93.2 s) | SIGNOFF FAIL, 34 of 35 rows and 3 of 4 faults, on two runs without an operating point that bfbeec1 mends (section Results); not a timing run: `make crossings` (three runs at once) and five `signoff sim` runs shared the machine throughout |
| 1b19ba0 (the same benches) | 8 | 40:19 | 179.0 (10670.6 s and 71.4 s) | SIGNOFF OPEN, 32 of 35 rows and 4 of 4 faults, the three open rows on the pending list; nothing else running; all 128 figures equal to those of the two-core run of 29bac32 just before it; the loop at tt ran N = 16 one tail longer and set the wall time |
| 29bac32 (the same benches) | 2 (`taskset -c 0,1`) | 1:33:59 | 179.7 (10712.2 s and 68.9 s) | SIGNOFF OPEN, 32 of 35 rows and 4 of 4 faults, the three open rows on the pending list; 191 % of two cores, nothing else running; every figure of the run of f1786cc came out again; a `signoff sim` of loop_gain at tt just before it took 162 CPU-s, against 322 on the day of f1786cc |
| f1786cc (the flow's time-out at 45 minutes) | 8 | 1:44:34 | 470.7 (28059.4 s and 179.7 s) | SIGNOFF OPEN, 32 of 35 rows and 4 of 4 faults, the three open rows on the pending list; ngspice block runs and a flow run outside CI shared the machine for its first 33 minutes |
| 6db6ef2 (the loop gain at the temperature ends) | 8 | 1:52:42 | 493.5 (29408.9 s and 198.8 s) | SIGNOFF OPEN, 32 of 35 rows and 4 of 4 faults; the three open rows are the bandwidth at the other temperature end, on the pending list; every figure of the run of 8f3d1df came out again, at about 2.2 times its CPU (see below) |
| 0b6f4e7 (the same benches) | 2 (`taskset -c 0,1`) | stopped by hand at 54:20 | not read | The vco bench alone had taken 2308 CPU-s at tt and 2508 at ss, against 3420 for all six of its runs at 8f3d1df, so the whole run would have needed about four hours on that day's machine |
| 8f3d1df (the acquisition from the predicted lock point, the longer rerun) | 2 (`taskset -c 0,1`) | 1:56:34 | 221.0 (13146.5 s and 113.1 s) | SIGNOFF PASS, 32 of 32 rows and 4 of 4 faults; nothing else ran on the machine but a few seconds of Python on other cores (tables and a plot) |
| 1267ffd (every acquisition at least 230 ns) | 8 | 37:23 | 198.7 (11814.8 s and 106.7 s) | SIGNOFF PASS, 32 of 32 rows and 4 of 4 faults; not measured on two cores |
| a7f2204 (the lock across temperature) | 2 (`taskset -c 0,1`) | 1:37:38 | 186.3 (11078.4 s and 99.3 s) | SIGNOFF FAIL: the loop bench at ff stopped on an acquisition 160 ns long whose tail still drifted, so its CPU holds that bench's short runs only; the fault reruns all passed |
| c3634c0 | 2 (`taskset -c 0,1`) | 1:36:16 | 183.0 (10874.0 s and 103.4 s) | SIGNOFF OPEN with every failure on the pending list |
| 99fb62b (the same benches, loop_gain's time-out at 10 minutes) | 2 (`taskset -c 0,1`) | 1:21:55 | 154.1 (9148.7 s and 98.2 s) | SIGNOFF FAIL: loop_gain at tt waited behind the loop bench's acquisitions for slots and ran out of its 10 minutes, so the filter fault had nothing to catch |
| 1c0fa2b (before the benches' change) | 8 | 24:47 | 153.9 (9143.6 s and 90.2 s) | SIGNOFF OPEN |

The PTAT cell puts 30 transistors beside the bias cell in every deck that holds it, and the bias cell gained 11, about 40 more in each such deck. loop_gain and loop_gain_ends read the chosen bands at a third level for the ladder's gain code and run the preset path once a temperature, and the logic bench's cases count three times. In the run of 097be2e, which shared the machine with `make crossings` and five `signoff sim` runs, the benches took in CPU-s of ngspice: vco 3471, loop 5498 (tt 1818, ss 1858, ff 1822), loop_gain_ends 1567, model 912 (ff stopped partway), loop_gain 742, pump_offsets 366 and pump 227, the flow 464 and the logic bench 47. Against the two-core run of 29bac32 that is 1.43 times for the vco bench, whose decks grew least, and 1.81 and 1.95 times for loop_gain_ends and loop_gain, so by estimate the change adds about a third to those two benches and a tenth to the pump benches, about 6 CPU-minutes over the whole run at 29bac32's speed, on top of the 37 that the two-core budget already lacks.

The run of 8f3d1df used 189 % of two cores. Its benches took, in CPU-s of ngspice: vco 3420 (483 to 631 a run), loop 6125 (tt 2845, ss 1664, ff 1616), model 848, loop_gain 447, pump_offsets 378, pump 219, flow 397 and logic 47, and the faults' reruns 1213, 13094 CPU-s in all; pytest, the netlists and the benches' Python took the rest. The loop at tt ran its N = 16 acquisition twice, 230 and then 290 ns, and took 2845 CPU-s against 1509 at a7f2204, about 22 CPU-minutes more, close to the estimate of 20. Against the budget's 194 CPU-minutes by estimate it took 221: the vco bench took 57 CPU-minutes against 50 and the loop bench 102 against 80, of which the tt rerun is most. The crossings' and the hot run's loop benches (outside CI) show that a rerun comes at about one run in four, so it is part of the price.

The bench loop_gain_ends came after that run. It reads loop_gain's characterisation at both temperature ends of each corner, one run at a time, and took 892, 606 and 980 CPU-s at tt, ss and ff in `signoff sim` at 0817619 (three corners at once on eight cores; 684, 474 and 811 in an earlier run of the same decks), about 41 CPU-minutes, which at 95 % of two cores is about 22 minutes more wall time by estimate. It carries no fault, so nothing reruns it. In the clean-clone CI of 6db6ef2 it took 882, 619 and 926 CPU-s, 8 % of that run's CPU. That run's machine ran every bench at 1.6 to 2.4 times the CPU of the run of 8f3d1df, with the same figures: vco 6208 CPU-s against 3420, loop 13141 against 6125 (tt 5713 with its longer rerun, ss 3645, ff 3783), model 1746, loop_gain 950, pump_offsets 599, pump 362, flow 956 and logic 107, and the faults' reruns 1019 s of wall time. On eight cores the loop bench at tt set the wall time: it started 14 minutes in, behind the vco bench, and its two N = 16 runs took 36 and 39 minutes.

A run measured for this table needs the machine to itself. `signoff sim` starts the benches with a clean environment, so every run of the project's benches on the machine takes its ngspice slots from the same pool under /tmp whatever TMPDIR says, and a side run of `make crossings` holds slots that a two-core CI run then waits for.

The two-core run of 29bac32 ran the benches of f1786cc on a fast day of the machine. In CPU-s of ngspice its benches took: vco 2422 (337 to 465 a run), loop 4510 (tt 1985 with its N = 16 acquisition run again from 230 to 290 ns, 685 and 819 CPU-s; ss 1269, ff 1256), loop_gain_ends 867 (tt 321, ss 219, ff 328), model 673, loop_gain 380, pump_offsets 226 and pump 162; the flow took 349 CPU-s and the logic bench 33, and the faults' reruns 572 of ngspice, 361 of flow and 35 of logic. Against the run of 8f3d1df, which had no loop_gain_ends, the vco bench took 0.71 times its CPU and the loop bench 0.74, so the day's speed, not a cut, made this run the cheaper of the two. At 191 % of two cores, 75 minutes needs about 143 CPU-minutes, 37 fewer than this run.

The run of c3634c0 ran the same decks as that of 99fb62b a few hours later, and every bench took 1.2 to 1.4 times the CPU (loop at tt 1536 against 1186 CPU-s, vco at tt, -40 C 477 against 358), so the machine's speed moved between the two, as it has from day to day before. The bench tables below give the faster run, 99fb62b, where each bench ran to its end except loop_gain at tt. On two cores the CPU is used almost throughout: 154.1 CPU-minutes in 81.9 minutes is 94 % of two cores. The wall time is therefore set by the CPU total, and meeting 75 minutes needs about 141 CPU-minutes, 13 fewer than now. A run costs less CPU on two cores than the same run on eight busy ones (six ns of the N = 16 core deck took 22.7 CPU-s alone and 28.4 each with eight at once), which is why 1c0fa2b's 153.9 CPU-minutes on 8 cores held more work than the 154.1 here.

The run of a7f2204 ran on a day when the short benches took about the CPU of the slow run of c3634c0 (pump at tt 51 against 60 and 49 CPU-s). Against that run the lock across temperature shows as follows. The vco bench's settled regulator reads took 487 CPU-s over its six runs (81 a run), and its 6.4 GHz supply-jitter runs at 50 steps 49 to 84 CPU-s against 72 to 88 at 100, so the vco bench went from 2879 to 3024 CPU-s. From the lower middle preset the loop bench at ss took 1820 CPU-s against 1728 (N = 16 acquires for 345 ns against 295), and at tt 1509 against 1536. The logic bench with its drift cases took 57 CPU-s against 40. After that run every acquisition takes at least 230 ns, which lengthens ff, N = 16 from 160 to 230 ns and the tt runs from 225 and 220 to 230 ns, about 4 CPU-minutes more.

CPU seconds of each bench's ngspice runs, from the benches' own records (`cpu_s`), and the flow's own CPU, in the two-core run of 99fb62b (loop_gain at tt from `signoff sim` at b89c30d on 8 cores):

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 1186 | 1392 | 1251 |
| of it, the N = 16 and N = 8 acquisitions | 739 + 366 | 866 + 457 | 719 + 441 |
| vco (-40 C and 125 C) | 358 + 330 | 404 + 343 | 389 + 319 |
| of it, the supply-jitter runs at 3.2 and 6.4 GHz | 42 + 81, 42 + 80 | 39 + 86, 42 + 74 | 43 + 88, 46 + 72 |
| model | 277 | 223 | 306 |
| loop_gain | about 120 | 101 | 156 |
| pump | 49 | 48 | 49 |
| pump_offsets | 72 | 66 | 89 |
| logic (no corner) | 40 | | |
| flow (no corner) | 370 | | |

The faults rerun the short benches: pump at three corners (76, 78 and 63 CPU-s), loop_gain at three corners (204, 129 and 164), the flow (391) and the logic (47), 1152 CPU-s in all, against 1428 when they reran the whole pump and model benches. What is left of the total (about 140 CPU-s) is pytest, the netlists and the benches' own Python.

Each change of the benches' plan, measured beside the code before it or counted in time steps:

| Change | Before | After |
|---|---|---|
| pump split: pump keeps the no-offset rows and the servo, pump_offsets the offsets and seeds (tt) | 146 CPU-s, all rerun by the pump's fault | 49 + 96 CPU-s, 49 rerun |
| loop_gain for the bandwidth and phase margin rows, on the loop bench's characterisation (tt) | model bench, 214 CPU-s, rerun by the filter's fault | 120 CPU-s rerun |
| the supply-jitter runs in the vco bench at its own lock points, the psj bench's search and level runs gone (tt, both ends, the same day) | 504 + 457 CPU-s | 771 to 799 CPU-s |
| every oscillator run at 50 steps of its own fastest point (model bench, tt) | 186 CPU-s, 29 steps a cycle at the top of band 7 | 233 CPU-s, at least 52 |
| no ceiling on the acquisitions (ss) | 230 and 230 ns | 295 and 270 ns, about 4 CPU-minutes more |
| an acquisition whose tail has not settled runs again one tail (24 cycles) longer, at most twice (tt, N = 16 from the ladder's preset) | one run of 230 ns, the bench stopped | a second run of 290 ns, about 20 CPU-minutes more by estimate from the first run's 1026 CPU-s |

Budget in CPU-minutes, from the two-core run of a7f2204 (the loop bench at ff from `signoff sim` at a263b3f, since CI stopped it early), with what the next pieces of work add by estimate. The acquisition from the predicted lock point adds a ladder and a follower to the bias cell and a device delay to the pump, and releases every acquisition near its lock point; the supply paths follow it.

| Part | Now | Acquisition from the predicted lock point | Supply paths | Total |
|---|---|---|---|---|
| loop, three corners (of it the six acquisitions 74.3) | 79.7 | -6.5 (ss, N = 16 from 345 to about 260 ns and N = 8 from 272.5 to the 230 ns floor, the model's worst settle from the lock point); 5.6 (at most 34 transistors more in the core, about 7 % more a time point on every loop run) | 1.5 (the closed loop at its worst ripple frequency, one period right after the lock window) | 80.3 |
| vco, three corners, both ends | 50.4 | | 1 (phase pushing of the divider and restorers from block decks) | 51.4 |
| model | 15.1 | 0.2 (the ladder read at a few codes in the preset path) | | 15.3 |
| loop_gain | 7.8 | 0.3 (the core's new devices) | | 8.1 |
| pump and pump_offsets | 8.5 | 0.2 (at most four transistors more in the pump) | 2 (the pump's balance point at vdd and vdd plus and minus 10 mV) | 10.7 |
| flow and logic | 6.9 | 0.2 (the preset's arithmetic and its cases) | | 7.1 |
| faults | 18.3 | 0.1 | | 18.4 |
| pytest, netlists, the benches' Python (about) | 2.7 | | | 2.7 |
| total | 189.4 | 0.1 | 4.5 | 194.0 |

Outside CI the acquisition from the predicted lock point adds the loop bench at the four crossings in `make crossings` (about 110 CPU-minutes, 27 a crossing, by estimate; measured at 2917f4e, 163 CPU-minutes, 28 to 50 a crossing), the locked loop at ff, 125 C from a calibration at -40 C (about 25 by estimate; 87 measured at bfabc98 with both longer runs) and the model's table of worst settles (about 2 by estimate; 3.6 measured from the CI run of 8f3d1df).

At 95 % of two cores, 194 CPU-minutes take about 102 minutes, so CI on two cores stays about 50 CPU-minutes over its budget of 75 minutes with every row kept. The six acquisitions take 74 of the total, the vco bench 50 and the faults 18. The cuts left that keep every row are small and each costs a figure: the vco bench's supply-jitter runs over one ripple period instead of two (about 4.7 CPU-minutes, losing the check that the second period repeats the first), the model bench's noise estimate at tt only, where its row is (about 1.6), and the loop's ripple over one period (about 2.5). The loop bench is the longest in wall time, up to 22 minutes a corner on two cores, so its `minutes` stays at 100, and every other bench gets 60 because its runs wait behind the acquisitions in the shared pool.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and that list must be empty before a release. The corners and rows are in `signoff/gyrel.limits.toml`, an equal copy of the locked limits, and `signoff/gyrel.toml` adds the cells, their netlists and the benches.

## Using it

The tools are ngspice 45 with the BSIM-CMG OSDI model of the ASAP7 kit under `$PDK_ROOT`, xschem, Icarus Verilog 13 and Verilator 5 for the logic, GNU Make, Python 3.11 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest, python-control and cocotb), and `signoff`.

| Command | What it does |
|---|---|
| `make netlists` | Writes the SPICE netlist of each drawn leaf cell from its xschem schematic into `build/netlist/`, and copies the hand-written gyrel_ptat beside them |
| `make loop`, `make pump`, `make pump_offsets`, `make vco`, `make loop_gain`, `make loop_gain_ends`, `make model`, `make logic` | Runs one bench at one corner (`signoff sim signoff/gyrel.toml BENCH --corner tt`; `CORNER=ss` for another) |
| `make lock` | Runs the loop bench at tt, showing each run and its simulated time so far on stderr, and writes the acquisition from the preset to `doc/plots/lock_tt.png` |
| `make tuning` | Runs the vco bench at tt and draws every band's tuning curve at both temperature ends into `doc/plots/tuning_tt.png` |
| `make noise` | Runs the model bench at tt and draws the phase noise by source into `doc/plots/phase_noise_tt.png` |
| `make margins` | Runs the pump, pump_offsets, vco, loop_gain, model and loop benches at tt, ss and ff with `wire_scale` 1 and 2 (36 `signoff sim` runs, `MARGIN_JOBS=3` at once) and writes `doc/margins.csv` and the datasheet's table `doc/generated/margins.rst`. It costs about 330 CPU-minutes by estimate and is never part of CI. `MARGIN_BENCHES=pump MARGIN_CORNERS=tt` narrows it while working |
| `make crossings` | Runs the loop, pump, pump_offsets, vco, loop_gain and model benches once at the crossings that the corners leave out (ss at 0.665 V, -40 C; ff at 0.665 V, 125 C; ss with passives at 0.8; ff with passives at 1.2) into `doc/crossings.csv` and the datasheet's table, each acquisition by the loop bench's length rule. Its run at 2917f4e took 250 CPU-minutes with four at once, 163 of them the loop bench's (28 to 50 a crossing, two acquisitions run again one tail longer); never part of CI |
| `make settle-table` | Runs the model's worst settle over 64 start phases from the middle and from the predicted preset at every corner, ratio, temperature end and passive end, from a whole run's loop, loop_gain and vco folders (`SETTLE_RUNS`, `SETTLE_NAME`), into `doc/settle_table.csv` and the datasheet's table. 3.6 CPU-minutes from the CI run of 8f3d1df, model only |
| `make hot-from-cold` | Runs the loop bench at ff, 125 C with the band, pump code and preset that the logic's rules pick from the ring at -40 C, and writes the static error and reference spur to `doc/hot_from_cold.csv`. Its run started at bfabc98 took 87 CPU-minutes with both longer runs, never part of CI |
| `make ptat` | Runs gyrel_ptat's block bench (`benches/ptat.py`, the bench `ptat` of `sweeps/gyrel.sweeps.toml`) at tt, ss and ff and -40, 25 and 125 C, each with 20 seeds of an assumed threshold mismatch, and writes the reference's and the span's change between the ends and their spread to `doc/ptat.csv`. About 8 CPU-minutes (446 CPU-s in its last run), never part of CI |
| `make rejection` | Sweeps the regulator's rejection from vdd to vreg from 1 MHz to 1 GHz at every corner and both temperature ends, at the 3.2 and 6.4 GHz lock points, with transient checks at 10 and 100 MHz, into `doc/rejection.csv` and `doc/plots/rejection.png`. It runs the bench `rejection` of `sweeps/gyrel.sweeps.toml` and costs about 50 CPU-minutes (3004 CPU-s of ngspice in its last run) |
| `make load-step` | Drives the z-domain model with the supply of a neighbouring tensor array stepping its load (`tests/cases/load_step.toml`), through the measured rejection, and writes the TIE at clk_buf and clkout to `doc/load_step.csv` and `doc/plots/load_step.png`. It reads the model and vco run folders that `make test` leaves in `build/signoff/gyrel/spec` (`LOAD_STEP_RUNS=` for others) and runs no transistor simulation |
| `make flow` | Takes the control logic through the stock ASAP7 OpenROAD flow in `build/flow/` (the CI bench `flow`), then draws `doc/plots/logic_layout.png` (`make logic-layout` alone) |
| `make check` | Netlists and the pytest tests of the measurement code and the model |
| `make test` | What CI runs: `make check`, then `signoff run signoff/gyrel.toml` whole, then prints `signoff/pending` |

`.ci/run` installs Icarus and Verilator from Debian where they are missing and the Python packages, then calls `make test`. It passes with an empty HOME.

## Benches

Each bench is a short script in `benches/` on the shared module `benches/bench.py`, which builds the decks, runs ngspice one thread a run and checks each run's log and last time point. Benches share no results.

| Bench | Cells | What it does |
|---|---|---|
| loop | every cell | Reads the ring as the logic counts it (every band at the middle preset, the chosen bands at the two trim presets) and picks the band, pump code and acquisition preset by the logic's own rules. Reads the chosen band at that preset, then runs the whole core from it, hold released and cp_en asserted on a reference edge, at N = 16 and N = 8 side by side. The N = 16 run goes on after its 20-cycle lock window with 20 mV peak to peak at 100 MHz on vdd, read after a 10 ns settle over three ripple periods with the tone's own start fitted out. Reads the last window's drift, the static error from a fitted tail and the sideband at half the reference at both ratios. Measures the model's parameters in the chosen bands and runs the model through the same acquisition |
| pump | pfd, cp, lf, bias, ptat | The servo's settling from power-up, then Iup and Idn into a held vctrl at 0.25, 0.35 and 0.45 V with the servo settled, quasi-static and after lock-like pulses, with no offsets. Short, because the pump's fault reruns it |
| pump_offsets | pfd, cp, lf, bias, ptat | Its own power-up and nominal runs, then Iup and Idn with 15 mV worst-direction offsets found device by device, both ways, and over 16 named seeds at 5 mV sigma |
| loop_gain_ends | every cell | loop_gain's characterisation at -40 and 125 C at the corner's process, supply and passives. Each end's picks and trim codes, then the other end's picks read at this end, with the pump at their codes and the regulator at their lock points, and the model's bandwidth and phase margin at every N with the band and code held from the other end. It also prints the bandwidth after a trim at the same end |
| vco | bias, ptat, reg, ring, div2, divn, buf | Every band at five vctrl points at clk_div at both temperature ends, gains, the band drift between the ends, the regulator's error with each picked band held settled at the ends of its lock span at both ends (the overshoot after each step beside it), the divider's margin with vreg saturated, and the regulator's loop gain and rejection with the ring replaced by its measured load. At the 3.2 and 6.4 GHz lock points that its own reads found, the TIE at clk_buf and clkout with vctrl held and 20 mV peak to peak at 100 MHz on vdd, at 100 steps a ring cycle at 3.2 GHz and 50 at 6.4 GHz with crossings from a cubic through four samples. vctrl there is the vreg where the band reaches its target, over 1.25, because the band reads sit 2 to 6 mV above the settled vreg |
| loop_gain | every cell | Every band at the middle preset as the logic counts it, the gain counts and trim code in the bands that the search picks at N = 8 to 16 and their neighbours, the pump at those codes and the regulator near the lock points, then the model's bandwidth and phase margin after trim at every N. It runs the loop bench's own characterisation code. Short, because the filter's fault reruns it |
| model | every cell | Block runs at the corner (filter, pump per code, every band's curve, regulator, preset path, PFD), the random-jitter estimate and the cold start of the RTL in cocotb on Icarus around the model. It prints the model's bandwidth and margin too, which no row reads |
| logic | none | The RTL's cases in cocotb on Icarus and Verilator around the model, among them a calibration at ff at either temperature end followed by the band curves drifting to the other end in lock, the reset test with X and Z on every input, and Verilator's lint |

## Design

The leaf cells but one are xschem schematics in `xschem/`, drawn with the project's own ASAP7 device symbols in `xschem/asap7/` (the fet symbols write junction areas from the fin count). Every cell is drawn with wires in signal-flow order, with labels left on supplies, bias lines, decoders and, in the PFD and the dividers, the reset and clock lines that fan out to many gates. `spice/gyrel_core.spice` is the hand-written top level, with 1 fF times `wire_scale` on every net between blocks. Inside each cell every net carries 0.15 fF times `wire_scale`.

| Cell | Ports | Content |
|---|---|---|
| gyrel_pfd | ref fb en up upb dn dnb vdd vss | Tri-state PFD with an OAI21 reset of about 40 ps, held in reset while en is low |
| gyrel_cp | up upb dn dnb ibias iamp icp6..icp0 vctrl en vdd vss | Drain-side current steering with half-size dummies and the off switches driven through 40 kOhm, so each pair makes before it breaks, a 7-bit down DAC of 0.7 uA a step, a servo on the up sources' gate that updates only while up and dn are both idle (4 uA tail, 0.25 pF hold, damped towards the buffer) and is preset to its load diode while en is low, and a unity-gain amplifier on the off branch |
| gyrel_lf | vctrl vpre hold vdd vss | 3.8 kOhm and 9.4 pF in series (zero near fc/3.6), 0.33 pF across, and rvt transmission gates that tie vctrl and the C1 node to vpre during hold |
| gyrel_reg | vctrl vreg ibias ibleed band2..band0 en vdd vss | Five-transistor error amplifier with a 32-fin slvt mirror, 720-fin slvt pass device with a 5 kOhm and 0.4 pF gate network, divider for vreg = 1.25 vctrl, 80 pF on vreg and a band-switched bleed |
| gyrel_ring | vreg band2..band0 clk_div clk_buf vdd vss | Three slvt stages at 80 nm with seven thermometer legs, and two AC-coupled restoring stages on vdd |
| gyrel_div2 | clk q vdd vss | TSPC divide-by-2 |
| gyrel_divn | clk sel2..sel0 fdiv vdd vss | Self-starting single-phase counter by 4 to 8 (sel = M - 4) |
| gyrel_bias | en hold presel1 presel0 pre5..pre0 span_on ibias_reg ibias_amp ibleed vctrl vpre vdd vss | V/R reference (vdd/2 over 70 kOhm) with three 5 uA outputs for the amplifiers' tails, the regulator and its bleed, the low and middle presets as fractions of vdd, span_on at presel 2 with its own legs off, a 64-code acquisition preset on presel 3 (binary legs on a gated header and footer, 34 to 68 % of vdd from about 565 Ohm at tt) and a five-transistor follower that holds vpre at vctrl after release |
| gyrel_ptat (hand-written SPICE, `spice/gyrel_ptat.spice`) | en span_on ibias vpre vdd vss | The pump reference from a weak-inversion delta-VGS core (5 uA T / 398 K at tt, with its level following 1 / res_scale), and at span_on the high preset, a copy of the low preset plus a PTAT span of 0.16 V T / 398 K from about 700 Ohm |
| gyrel_buf | in out vdd vss | Four tapered inverters into the 40 fF spine |

The core ties the pump's en to the core's en, so the servo settles at the held vctrl during hold, and cp_en holds only the PFD in reset, which keeps the pump's switches off. The control logic `gyrel_ctrl` is in `rtl/gyrel_ctrl.sv` and is described, with its registers, in `doc/logic.rst`.

Four ports differ from the plan. gyrel_bias no longer makes the pump's reference, which comes from gyrel_ptat (a cell of its own, so that the PTAT core and the span chain that the temperature trim needs sit in one block), and has span_on in place of ibias_cp. Buses are written as single nets, most significant bit first (icp6 to icp0), because ngspice does not take bracketed node names well. gyrel_cp has a second bias input, iamp, for its amplifiers' tails, which the plan's bias cell already makes (ibias_amp). gyrel_lf has a vdd port, so that it can make the complement of hold for its transmission gates.

## Documents

- `doc/logic.rst`: the control logic, its sequence, rules and registers.
- `doc/design_review.rst`: the faults found in the plan and in the first closed loop, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met while building the blocks, the benches and the loop, with cause and fix.
- `doc/datasheet.rst`: every figure with its source, limit and margin.
- `signoff/pending`: every row, bench and fault not yet met or built.

## Repository

| Folder | Content |
|---|---|
| xschem/ | Leaf cells and their symbols, device symbols, xschemrc |
| spice/ | Top level, the hand-written PTAT cell, and the behavioural blocks used to bring the loop up by hand |
| rtl/ | The control logic |
| tb/ | The logic's cocotb bench and reset test |
| benches/ | One script a bench, the shared module for decks and runs, and the plots |
| model/gyrel/ | The z-domain model (parameters, the logic's rules, the sampled plant, the linear loop, the comparison with transistors, the noise estimate) and the measurement code (raw files, edges, spurs, pump currents, power, tuning curves) |
| tests/ | pytest tests, with cases/ (test inputs written here) and faults/ (the planted faults) |
| signoff/ | Configuration, locked limits and the pending list |
| sweeps/ | The configuration of the benches that only make targets run (the rejection sweep and the PTAT cell's block bench) |
| flow/ | The logic's OpenROAD flow: its script, config.mk, constraints and per-corner slack report |
| doc/ | Datasheet, logic, design review, design failures, the sweeps' CSV files and plots |
