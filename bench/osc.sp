* osc: LC oscillator with AAC, buffer and first divider as load
.param code=13 vctrl=0.85 tset=500n
.param tstop={tset+90n}

* parameters as node voltages for the measurements
vp_tset p_tset 0 dc {tset}
vp_vdd p_vdd 0 dc {vdd}

* supplies: oscillator (core, AAC, bank) apart from its load
vsup_osc vdd_osc 0 dc {vdd}
vsup_load vdd_load 0 dc {vdd}
vsup_ctl vdd_ctl 0 dc {vdd}

* bias block, enabled from t = 0 so the operating point settles it; iref into the pump's diode
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd_ctl vdd_ctl bias_en sky130_fd_sc_hd__inv_2
xbias vdd_ctl 0 bias_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* tuning voltage: settle, then -50 mV and +50 mV for the local slope
vctl vctrl 0 pwl(0 {vctrl} {tset+30n} {vctrl} {tset+30.1n} {vctrl-0.05} {tset+60n} {vctrl-0.05} {tset+60.1n} {vctrl+0.05})

* band code through kit inverters
vb0 b0_in 0 dc {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vb1 b1_in 0 dc {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vb2 b2_in 0 dc {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vb3 b3_in 0 dc {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vb4 b4_in 0 dc {vdd*(1-(floor(code/16)-2*floor(code/32)))}
xi_b0 b0_in 0 0 vdd_ctl vdd_ctl b0 sky130_fd_sc_hd__inv_2
xi_b1 b1_in 0 0 vdd_ctl vdd_ctl b1 sky130_fd_sc_hd__inv_2
xi_b2 b2_in 0 0 vdd_ctl vdd_ctl b2 sky130_fd_sc_hd__inv_2
xi_b3 b3_in 0 0 vdd_ctl vdd_ctl b3 sky130_fd_sc_hd__inv_2
xi_b4 b4_in 0 0 vdd_ctl vdd_ctl b4 sky130_fd_sc_hd__inv_2

* enable at 2 ns, hold low, divider out of reset
ven en_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vhold hold_in 0 dc {vdd}
vrst rst_in 0 dc {vdd}
xi_en en_in 0 0 vdd_ctl vdd_ctl en sky130_fd_sc_hd__inv_2
xi_hold hold_in 0 0 vdd_ctl vdd_ctl hold sky130_fd_sc_hd__inv_2
xi_rst rst_in 0 0 vdd_ctl vdd_ctl rst sky130_fd_sc_hd__inv_2

* tank and oscillator
xcoil tp tn 0 coil
xcore vdd_osc tp tn vtail en vco_core
xvar tp tn vctrl vbv varactor
xbank tp tn b0 b1 b2 b3 b4 vdd_osc 0 bank
xaac vdd_osc 0 tp tn vref en hold vtail aac
* the top's estimated wire loads
c_tp tp 0 4f
c_tn tn 0 4f
c_vtail vtail 0 5f

* load: buffer, first divider, clk4g pads
xbuf vdd_load 0 tp tn vbn vcm clkp clkn vco_buf
c_clkp clkp 0 50f
c_clkn clkn 0 50f
xdiv vdd_load 0 clkp clkn vbn rst d2p d2n cml_div2
c_d2p d2p 0 20f
c_d2n d2n 0 20f

* start-up kick, 100 uA for 0.3 ns
ikick 0 tp pwl(0 0 2.2n 0 2.25n 100u 2.5n 100u 2.55n 0)

.option method=trap
.save v(vbv) v(vref) v(vcm) v(vmid) v(vbn) i(vctl) v(p_tset) v(p_vdd) v(vctrl) v(tp) v(tn) v(xaac.vint) v(xaac.vdet) v(xaac.vrep) v(vtail) i(vsup_osc) v(d2p) v(d2n)
.tran 5p {tstop} 0 5p

.control
run
let ts = v(p_tset)[0]
let vsup = v(p_vdd)[0]
let tw = ts + 10n
let tp2 = ts + 20n
let vd = v(tp) - v(tn)

* frequency and swing at vctrl, then the slope from the two steps
meas tran t_a when vd=0 rise=1 td=$&ts
meas tran t_b when vd=0 rise=41 td=$&ts
let f_ghz = 40 / (t_b - t_a) / 1e9
meas tran vmax max vd from=$&ts to=$&tw
meas tran vmin min vd from=$&ts to=$&tw
let vpk_v = vmax
if -vmin > vmax
  let vpk_v = -vmin
end
let tlo = ts + 40n
let thi = ts + 70n
meas tran t_c when vd=0 rise=1 td=$&tlo
meas tran t_d when vd=0 rise=41 td=$&tlo
meas tran t_e when vd=0 rise=1 td=$&thi
meas tran t_f when vd=0 rise=41 td=$&thi
let kvco_mhz_v = (40 / (t_f - t_e) - 40 / (t_d - t_c)) / 0.1 / 1e6

* first divider output, which must toggle at f/2
let dd = v(d2p) - v(d2n)
meas tran t_g when dd=0 rise=1 td=$&ts
meas tran t_h when dd=0 rise=21 td=$&ts
let f_div_ghz = 20 / (t_h - t_g) / 1e9

* charge drawn from vctrl on the +100 mV step, between rising zero crossings so the ripple cancels
let tq1 = ts + 50n
let tq2 = ts + 66n
meas tran t_q1 when vd=0 rise=1 td=$&tq1
meas tran t_q2 when vd=0 rise=1 td=$&tq2
meas tran qv integ i(vctl) from=$&t_q1 to=$&t_q2
let cvctrl_pf = abs(qv) / 0.1 * 1e12

* AAC state and supply current
meas tran vint_v find v(xaac.vint) at=$&ts
meas tran iosc avg i(vsup_osc) from=$&ts to=$&tp2
let idd_ma = -iosc * 1e3
let p_mw = idd_ma * vsup
* bias levels
meas tran vbv_v find v(vbv) at=$&ts
meas tran vref_v find v(vref) at=$&ts
meas tran vcm_v find v(vcm) at=$&ts
meas tran vmid_v find v(vmid) at=$&ts
meas tran vbn_v find v(vbn) at=$&ts
echo "f_ghz = $&f_ghz"
echo "vpk_v = $&vpk_v"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "f_div_ghz = $&f_div_ghz"
echo "cvctrl_pf = $&cvctrl_pf"
echo "vint_v = $&vint_v"
echo "idd_osc_ma = $&idd_ma"
echo "p_osc_mw = $&p_mw"
.endc
.end
