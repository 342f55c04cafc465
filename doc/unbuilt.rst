Parts not built yet
===================

These parts are described here so that the rules found by review are not lost before they are built. Each one stands in ``signoff/pending``.

Control logic (gyrel_ctrl)
--------------------------

The logic is SystemVerilog clocked by the reference. It enables the bias, the regulator and the presets with hold asserted and cp_en low, searches the band, measures the ring's gain and sets the pump code, then releases hold and asserts cp_en to start acquisition. fdiv is counted in its own domain in Gray code and synchronised into the reference domain.

Band search
   For each band, from the top bit down, fdiv is counted over 32 reference cycles at the middle preset. The search keeps the band whose count is closest to 32, whatever that count is, end bands included. A band whose best count is far from 32 is not a failure by itself, because eight bands 13 % apart span only about 2.35:1 at one control voltage while the ring's span across corners is about 3:1. cal_fail is asserted only when acquisition in the chosen band then fails to lock.

Gain trim
   N is set to 8 and fdiv is counted over 160 cycles at the low and high presets, each after a wait of 32 cycles. The code is Icp = K N / dcount, rounded and saturated at 0 and 127, never truncated or wrapped.

Lock and loss of lock
   Lock is declared after four 32-cycle windows, each within one count of 32 and together within one of 128. From the start of the lock test the logic also keeps a running difference of fdiv edges and reference edges. When that difference reaches two in either direction, locked is deasserted and a loss is declared. Without it, a loop pinned 2.5 % off frequency counts 31 or 32 in every window and slips a cycle every 40 reference cycles while locked stays high. A loss re-enters acquisition, a second loss restarts the search, and an acquisition that has not locked within 32 windows counts as a loss. Any write to the divide ratio restarts the search and the trim.

vco bench
---------

The bench reads every band at five vctrl points at clk_div, with the regulator, ring, divider and buffer loads, at both ends of the temperature range. It gives the range and overlap rows, the secant and slope gains, and the divider's margin over the ring with the regulator saturated.

A band chosen at one end of the temperature range must hold its frequency at the other end within 0.25 to 0.45 V. The search can land half a band step plus one count off centre, and the ring moves by about 15 % between -40 and 125 C at a fixed vreg in the band that holds 6.4 GHz (block runs at tt), so each band's coverage must include that shift. The bench must choose the band at each end of the range and show that the same band reaches the target at the other end.

pump bench
----------

The bench reads the up and down currents with vctrl held at 0.25, 0.35 and 0.45 V, after the servo has settled under real pulses from a source with real edges. It reads them both after idle settling and after a train of lock-like pulses, with no offsets, with 15 mV offsets found device by device in the worst direction, and over 16 fixed seeds at 5 mV sigma.
