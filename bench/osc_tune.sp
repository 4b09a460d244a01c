* osc_tune: frequency against vctrl in 0.1 V steps, one band
.param code=16 tset=350n
.param tstop={tset+11*25n}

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

* tuning voltage: 0.35 V while the AAC settles, then 0.1 V steps every 25 ns
vctl vctrl 0 pwl(0 0.35 {tset+1*25n-1n} 0.35 {tset+1*25n} 0.45 {tset+2*25n-1n} 0.45 {tset+2*25n} 0.55 {tset+3*25n-1n} 0.55 {tset+3*25n} 0.65 {tset+4*25n-1n} 0.65 {tset+4*25n} 0.75 {tset+5*25n-1n} 0.75 {tset+5*25n} 0.85 {tset+6*25n-1n} 0.85 {tset+6*25n} 0.95 {tset+7*25n-1n} 0.95 {tset+7*25n} 1.05 {tset+8*25n-1n} 1.05 {tset+8*25n} 1.15 {tset+9*25n-1n} 1.15 {tset+9*25n} 1.25 {tset+10*25n-1n} 1.25 {tset+10*25n} 1.35)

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
.save v(p_tset) v(p_vdd) v(vctrl) v(tp) v(tn) v(xaac.vint) v(xaac.vdet) v(xaac.vrep) v(vtail) i(vsup_osc) v(d2p) v(d2n)
.tran 5p {tstop} 0 5p

.control
run
let ts = v(p_tset)[0]
let vd = v(tp) - v(tn)

* frequency over the last 15 ns of each step
let k = 0
while k < 11
  let t1 = ts + k*25n + 10n
  meas tran t_a when vd=0 rise=1 td=$&t1
  meas tran t_b when vd=0 rise=41 td=$&t1
  let f = 40 / (t_b - t_a) / 1e9
  let vc = 0.35 + 0.1*k
  echo "f_ghz_$&k = $&f"
  let k = k + 1
end
.endc
.end
