* Gyrel behavioural blocks: same ports as the leaf cells, for closing the loop and for the fitted settling run

* Every digital edge gets an explicit delay, because XSPICE gates and bridges default to 1 ns.
.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.model beh_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
.model beh_and d_and(rise_delay=30e-12 fall_delay=5e-12)
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)

* tri-state PFD with a delayed reset
.subckt gyrel_pfd_behavioural ref fb en up upb dn dnb vdd vss
aref [ref fb en] [dref dfb den] beh_adc
aoff den doff beh_inv
ahigh doff dhigh beh_inv
aup dhigh dref dnull1 drst dup dupb beh_dff
adn dhigh dfb dnull2 drst ddn ddnb beh_dff
aboth [dup ddn] dboth beh_and
areset [dboth doff] drst beh_or
aout [dup dupb ddn ddnb] [up upb dn dnb] beh_dac
.ends gyrel_pfd_behavioural

* pump: icp code times 0.7 uA, smooth switching on the steering inputs
.subckt gyrel_cp_behavioural up upb dn dnb ibias iamp icp6 icp5 icp4 icp3 icp2 icp1 icp0 vctrl en vdd vss
.param step=0.7u
bcode code vss v = (v(icp6)>v(vdd)/2)*64 + (v(icp5)>v(vdd)/2)*32 + (v(icp4)>v(vdd)/2)*16
+ + (v(icp3)>v(vdd)/2)*8 + (v(icp2)>v(vdd)/2)*4 + (v(icp1)>v(vdd)/2)*2 + (v(icp0)>v(vdd)/2)
bpump vss vctrl i = {step}*v(code)*(v(en)>v(vdd)/2)
+ * (0.5*(1+tanh(20*(v(up)/v(vdd)-0.5))) - 0.5*(1+tanh(20*(v(dn)/v(vdd)-0.5))))
rbias ibias vss 60k
ramp iamp vss 60k
.ends gyrel_cp_behavioural

* regulator: vreg follows 1.25 vctrl through a 200 MHz pole
.subckt gyrel_reg_behavioural vctrl vreg ibias ibleed band2 band1 band0 en vdd vss
efollow target vss vctrl vss 1.25
rpole target vreg 10
cpole vreg vss 80p
rbias ibias vss 60k
rbleed ibleed vss 60k
.ends gyrel_reg_behavioural

* ring: controlled oscillator on vreg, fitted to one band by the bench
.subckt gyrel_ring_behavioural vreg band2 band1 band0 clk_div clk_buf vdd vss
+ params: vlow=0.3 flow=5e9 vhigh=0.6 fhigh=8e9
aosc vreg dclk osc
.model osc d_osc(cntl_array=[{vlow} {vhigh}] freq_array=[{flow} {fhigh}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aout [dclk dclk] [clk_div clk_buf] beh_dac
.ends gyrel_ring_behavioural

* dividers
.subckt gyrel_div2_behavioural clk q vdd vss
ain [clk] [dclk] beh_adc
adiv dclk dq half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
aout [dq] [q] beh_dac
.ends gyrel_div2_behavioural

.subckt gyrel_divn_behavioural clk sel2 sel1 sel0 fdiv vdd vss params: ratio=8
ain [clk] [dclk] beh_adc
adiv dclk dq counter
.model counter d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=10e-12 fall_delay=10e-12)
aout [dq] [fdiv] beh_dac
.ends gyrel_divn_behavioural

* buffer: an inverter's worth of delay into the spine
.subckt gyrel_buf_behavioural in out vdd vss
ain [in] [din] beh_adc
ainv din dout beh_inv
aout [dout] [out] beh_dac
.ends gyrel_buf_behavioural

* bias: ideal 5 uA outputs and a resistive preset, used only before the bias cell exists
.subckt gyrel_bias_behavioural en hold presel1 presel0 pre5 pre4 pre3 pre2 pre1 pre0 span_on ibias_reg ibias_amp ibleed vctrl vpre vdd vss
iamp vdd ibias_amp 5u
ireg vdd ibias_reg 5u
ibleed vdd ibleed 5u
bpre vpre vss v = v(vdd)*(0.3857 + 0.1143*(v(presel0)>v(vdd)/2) + 0.2286*(v(presel1)>v(vdd)/2))
bspan span_on vss v = v(vdd)*(v(hold)>v(vdd)/2)*(v(en)>v(vdd)/2)*(v(presel1)>v(vdd)/2)*(v(presel0)<v(vdd)/2)
.ends gyrel_bias_behavioural

* filter: the passive network alone, with the preset switches left out
.subckt gyrel_lf_behavioural vctrl vpre hold vdd vss
rzero vctrl zero {3.8k*res_scale}
cone zero vss {9.4p*cap_scale}
ctwo vctrl vss {0.33p*cap_scale}
.ends gyrel_lf_behavioural
