Design failures
===============

Each note gives what was tried, why it failed and what replaced it. The runs are the block benches and settling runs named in each note, on the schematic unless it says otherwise.

Bias cell
---------

vpre left floating with hold low
   The first cut switched the preset legs off with hold low and left vpre floating. The pfet leg switches leak about three times more than the nfet ones, so vpre drifted to 0.62 V (0.67 V at ff, 125 C) and 48 to 59 nA leaked through the open filter switches into vctrl. A 2 x 400 kOhm keeper now holds vpre near vdd/2, which keeps that leakage under 1.1 nA at every corner for 0.9 uA from vdd.

Slow start of the pump reference
   With a 100 kOhm tail resistor and 0.3 pF on the mirror gate, the reference took 76 ns to start at ss, -40 C (117 ns from the zero-current state), because the amplifier slewed the mirror gate with about 2 uA. A 50 kOhm tail and 0.15 pF bring this to 28 ns and 44 ns, with no ringing.

Pump reference following supply ripple (open)
   The V of the V/R reference is vdd/2 from a 400 kOhm divider, and the reference amplifier follows it well past 100 MHz. With 20 mV peak to peak at 100 MHz on vdd the down current and the amplifier tails therefore move by about 1.4 %, while the up sources, whose gate is held to vdd, stay put. In lock the difference reaches vctrl through the pump's off branch (see the charge pump's note on supply ripple). Rippling the bias cell's supply alone gives 0.27 mV at 100 MHz on vctrl and 5.2 ps TIE at clk_buf at tt, and feeding the divider from a clean rail cuts the whole loop's figures from 0.38 mV and 7.2 ps to 0.16 mV and 4.2 ps (ripple bench, transistors). The reference only has to follow vdd slowly, so we propose 0.1 pF from vref to vss, a corner of 8 MHz. Because vref then charges with a 20 ns time constant, the benches' 30 ns power-up must preset vref.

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

Ripple run not settled at ss (open)
   The ripple run starts the loop at the vctrl solved from the held-vctrl sweep, with the reference on a divider edge, and turns the ripple on 10 ns later. At tt that is enough (phase error within 3 ps before the ripple starts), but at ss the loop is still pulling in. The phase error swings from -34 to +16 ps through the ripple window, so the run reads 38 ps TIE at clk_buf, while the last one to three ripple periods read 5.6 to 6.3 ps (ripple bench, transistors, ss). The run needs a longer settle or a start nearer the true lock point.

PFD
---

Charge sharing on the arm node
   The input PMOS sat at vdd and the reset PMOS next to the arm node. After each reset the node between them dumped up to 0.28 V into the arm node, which fired a second up or dn pulse about 250 ps later. Swapping the pair so that the input PMOS sits next to the arm node fixed it.

Set node pulled up by its own input
   The set node first precharged whenever the input was low, as in a TSPC flip-flop. That ended every up pulse at the falling edge of ref, so fb at 380 MHz averaged slightly down instead of up. Now only the reset pulls the set node up, and a weak 1-fin, 60 nm keeper holds it between resets.

Reset pulse too wide at ss
   A NAND-NAND reset gave pulses of 45, 62 and 34 ps at tt, ss and ff, over 50 ps at ss. An OAI21 with 1-fin devices was slower still, because two 1-fin PMOS in series pull it up. The OAI21 with 2 fins gives 39, 54 and 29 ps.

Static phase error not from the PFD
   The locked loop settles with fdiv 3.6 ps ahead of the reference at tt. With ref and fb from matched drivers and the pump as the load, the PFD's upb and dn pulses (the pump's switch gates) are equal with fb 0.13 ps late at tt and 1.0 ps early at ss, and up and dn with fb 0.6 ps and 2.2 ps late (block runs, transistors, widths at vdd/2). In the core, fdiv rises more slowly than ref (8.6 ps against 5.2 ps from 20 to 80 %), and if the PFD's input devices switch near 0.3 V that makes the loop settle with fdiv about 0.35 ps later (an estimate from the edge shapes). At tt both shares are small and act against the lead, so the lead comes from the pump. At ss up to 1 ps of the 4.7 ps lead may be the PFD's, because at zero skew its upb pulse is the wider one there. The PFD and the divider's output stage are left as they are for now.

Dividers
--------

No operating point
   ngspice finds no DC operating point for a deck that holds the TSPC dividers. Every bench and the settling run start from zero with ``uic``, and the loop bench presets the filter, vctrl and vreg by ``.ic``.

Early stop at a long time step
   A divide-by-M run at 1 GHz, ff, 125 C, with a 20 ps maximum step, stopped partway with exit code 0, and only "aborted" in the log showed it. Benches now use a maximum step of a fiftieth of the fastest clock and check the log and the last time point.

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

Ring
----

Ring power under the jitter budget
   The first ring drew 0.30 to 0.45 mW at 6.4 GHz, under the 0.5 mW that its random-jitter share needs. Every ring device was scaled by 1.5, which gives 0.58 mW.

No operating point when cold
   ``.op`` with the ring in place fails at ss, -40 C, and ``.nodeset`` fixes some points but breaks others. The ring benches start from initial conditions with ``uic``.

Charge pump
-----------

Off-branch buffer too weak
   A plain five-transistor amplifier with a 10 uA tail could only source its tail current, so with 20 uA of down current the off branch collapsed to 27 mV during a long up-only pulse. It was replaced by a symmetric amplifier with x8 output mirrors, which can deliver up to 64 uA each way.

Built-in offset of the servo
   Long 80 nm rvt loads in the servo amplifier left its mirror diode about 90 mV below the up gate, which put the off branch 3 to 4 mV above vctrl and gave 1.2 % mismatch at 0.45 V. The loads now run at the up sources' current per fin, with 100 kOhm degeneration, so the diode sits at the up gate and the offset is under 1.1 mV.

Undegenerated weak-inversion mirrors
   With 15 mV offsets in the worst direction the pump current fell from 20 to 7.7 uA and the mismatch reached +26 %. 70 mV of resistor degeneration on the bias diode and every sink cut the current swing to about 30 % and roughly halved the mismatch. A longer gate did not help on these models (80 nm gives no more gain than 40 nm).

Mismatch with offsets after a train of lock pulses (open)
   A servo that balances the off branch correctly when idle reads 10 to 24 % mismatch at 10 uA with worst-direction offsets after a train of 30 ps pulses. The switching nodes carry charge from the off branch into vctrl on every pulse, in proportion to the servo's offset, and the servo cancels that charge with a steady imbalance, which a long pulse then reads as mismatch. Connecting the buffer only while exactly one of up and dn is on, and lighter switching nodes, are the next things to try. The pump bench that judges this is not built yet.

Capacitors to vdd starting uncharged
   With the pump's up gate preset by ``.ic`` but vdd not, ngspice started the 1 pF hold capacitor from vdd to the gate uncharged at t = 0. When vdd came up in the first step it threw the gate to 1.19 V, the up sources were off for the whole run, and the loop slipped cycles at every corner. The settling and characterisation runs now preset the supplies too.

Supply ripple through the off branch (open)
   While up and dn are idle, the off branch carries the up current into the down current and nothing else holds it, so any difference between the two at 100 MHz integrates on its few femtofarads. In the locked loop at tt with 20 mV peak to peak at 100 MHz on vdd, voff swings 14 mV at 100 MHz, and nup and ndn follow it. Every lock pulse switches nup and ndn over to vctrl and shares that error into the filter. The result is 0.38 mV at 100 MHz on vctrl, 7.2 ps TIE at clk_buf and 8.4 ps at clkout, against 0.08 mV and 2.7 ps with cp_en held low. Rippling the supply of one block at a time gives 0.27 mV on vctrl from the bias cell (its reference follows vdd), 0.16 mV from the pump itself (the up sources' drain voltage follows vdd), and 0.06 mV from the PFD and the dividers together. With 0.3 pF on voff the servo brought the off branch back only slowly and under-damped, in swings of about 60 ns, and the loop lost lock in the run, so that was dropped. The pump's own share is still open.
