* Gyrel core: the leaf cells and 1 fF times wire_scale on every net between them

.subckt gyrel_core ref clkout fdiv band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0
+ divsel2 divsel1 divsel0 hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 en cp_en vdd vss

* phase detector and pump
* The pump's currents and servo run on en, so the servo settles at the held vctrl during hold.
* cp_en holds the PFD in reset, which keeps the pump's switches off until acquisition.
xpfd ref fdiv cp_en up upb dn dnb vdd vss gyrel_pfd
xcp up upb dn dnb ibias_cp ibias_amp icp6 icp5 icp4 icp3 icp2 icp1 icp0 vctrl en vdd vss gyrel_cp
xlf vctrl vpre hold vdd vss gyrel_lf

* bias, pump reference, presets and the follower of vctrl
xbias en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on ibias_reg ibias_amp ibleed vctrl vpre vdd vss gyrel_bias
xptat en span_on ibias_cp vpre vdd vss gyrel_ptat

* oscillator
xreg vctrl vreg ibias_reg ibleed band2 band1 band0 en vdd vss gyrel_reg
xring vreg band2 band1 band0 clk_div clk_buf vdd vss gyrel_ring
xbuf clk_buf clkout vdd vss gyrel_buf

* feedback divider
xdiv2 clk_div div2_out vdd vss gyrel_div2
xdivn div2_out divsel2 divsel1 divsel0 fdiv vdd vss gyrel_divn

* wires between blocks
cw_ref ref vss {1f*wire_scale}
cw_fdiv fdiv vss {1f*wire_scale}
cw_up up vss {1f*wire_scale}
cw_upb upb vss {1f*wire_scale}
cw_dn dn vss {1f*wire_scale}
cw_dnb dnb vss {1f*wire_scale}
cw_vctrl vctrl vss {1f*wire_scale}
cw_vpre vpre vss {1f*wire_scale}
cw_span_on span_on vss {1f*wire_scale}
cw_ibias_cp ibias_cp vss {1f*wire_scale}
cw_ibias_amp ibias_amp vss {1f*wire_scale}
cw_ibias_reg ibias_reg vss {1f*wire_scale}
cw_ibleed ibleed vss {1f*wire_scale}
cw_vreg vreg vss {1f*wire_scale}
cw_clk_div clk_div vss {1f*wire_scale}
cw_clk_buf clk_buf vss {1f*wire_scale}
cw_clkout clkout vss {1f*wire_scale}
cw_div2_out div2_out vss {1f*wire_scale}
cw_band2 band2 vss {1f*wire_scale}
cw_band1 band1 vss {1f*wire_scale}
cw_band0 band0 vss {1f*wire_scale}
cw_icp6 icp6 vss {1f*wire_scale}
cw_icp5 icp5 vss {1f*wire_scale}
cw_icp4 icp4 vss {1f*wire_scale}
cw_icp3 icp3 vss {1f*wire_scale}
cw_icp2 icp2 vss {1f*wire_scale}
cw_icp1 icp1 vss {1f*wire_scale}
cw_icp0 icp0 vss {1f*wire_scale}
cw_divsel2 divsel2 vss {1f*wire_scale}
cw_divsel1 divsel1 vss {1f*wire_scale}
cw_divsel0 divsel0 vss {1f*wire_scale}
cw_hold hold vss {1f*wire_scale}
cw_presel1 presel1 vss {1f*wire_scale}
cw_presel0 presel0 vss {1f*wire_scale}
cw_pre5 pre5 vss {1f*wire_scale}
cw_pre4 pre4 vss {1f*wire_scale}
cw_pre3 pre3 vss {1f*wire_scale}
cw_pre2 pre2 vss {1f*wire_scale}
cw_pre1 pre1 vss {1f*wire_scale}
cw_pre0 pre0 vss {1f*wire_scale}
cw_en en vss {1f*wire_scale}
cw_cp_en cp_en vss {1f*wire_scale}
.ends gyrel_core
