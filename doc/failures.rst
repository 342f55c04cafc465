Design failures
===============

Each note gives what was tried, why it failed and what replaced it. The runs are the block benches and settling runs named in each note, on the schematic unless it says otherwise.

Bias cell
---------

vpre left floating with hold low
   The first cut switched the preset legs off with hold low and left vpre floating. The pfet leg switches leak about three times more than the nfet ones, so vpre drifted to 0.62 V (0.67 V at ff, 125 C) and 48 to 59 nA leaked through the open filter switches into vctrl. A 2 x 400 kOhm keeper now holds vpre near vdd/2, which keeps that leakage under 1.1 nA at every corner for 0.9 uA from vdd.

Slow start of the pump reference
   With a 100 kOhm tail resistor and 0.3 pF on the mirror gate, the reference took 76 ns to start at ss, -40 C (117 ns from the zero-current state), because the amplifier slewed the mirror gate with about 2 uA. A 50 kOhm tail and 0.15 pF bring this to 28 ns and 44 ns, with no ringing.

Loop bench
----------

Settling run ending on a digital event
   The first behavioural settling run stopped with "timestep too small" exactly at its stop time, where an event of the XSPICE oscillator fell. The stop time is now set a fraction of a time step off the grid of events.
