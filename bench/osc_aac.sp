* osc_aac: AAC settling, loop step response and standby hold
.param code=13 vctrl=0.85 tset=500n
.param tstop={tset+1000n}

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

* tuning voltage: +0.3 V step after settling disturbs the amplitude loop
vctl vctrl 0 pwl(0 {vctrl} {tset} {vctrl} {tset+1n} {vctrl+0.3})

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

* enable at 2 ns; standby from tset+300 ns to tset+500 ns, hold released 20 ns after wake
ven en_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {tset+302n} 0 {tset+302.1n} {vdd} {tset+502n} {vdd} {tset+502.1n} 0)
vhold hold_in 0 pwl(0 {vdd} {tset+300n} {vdd} {tset+300.1n} 0 {tset+522n} 0 {tset+522.1n} {vdd})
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
.save i(vctl) v(p_tset) v(p_vdd) v(vctrl) v(tp) v(tn) v(xaac.vint) v(xaac.vdet) v(xaac.vrep) v(vtail) i(vsup_osc) v(d2p) v(d2n)
.tran 5p {tstop} 0 5p

.control
run
let ts = v(p_tset)[0]
let vd = v(tp) - v(tn)
let vi = v(xaac.vint)

* start-up: first time the swing reaches 0.4 V peak differential
meas tran t_osc when vd=0.4 cross=1
let start_ns = (t_osc - 2n) * 1e9

* settling from enable: last exit from a 5 mV band round the settled vint
meas tran vint_v find vi at=$&ts
let outside = abs(vi - vint_v) gt 5m
let before = time lt ts
let settle_ns = (vecmax(time * outside * before) - 2n) * 1e9
let tw = ts - 10n
meas tran vmax0 max vd from=$&tw to=$&ts
meas tran vmin0 min vd from=$&tw to=$&ts
let vpk_v = vmax0
if -vmin0 > vmax0
  let vpk_v = -vmin0
end

* step response of vint to the amplitude disturbance; the loop is close to two poles
let t1 = ts + 290n
let t2 = ts + 300n
meas tran vint_fin avg vi from=$&t1 to=$&t2
meas tran vint_top max vi from=$&ts to=$&t1
meas tran vint_bot min vi from=$&ts to=$&t1
let dstep = vint_fin - vint_v
let over = vint_top - vint_fin
if dstep < 0
  let over = vint_fin - vint_bot
end
let os = abs(over / dstep)
let os_pct = 100 * os
let zeta = 1
if os > 1e-3
  let lz = ln(os)
  let zeta = -lz / sqrt(pi*pi + lz*lz)
end
let pm_deg = 180/pi * atan(2*zeta / sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))

* standby: vint held for 200 ns, swing 30 ns after wake and settling back
let t3 = ts + 300n
let t4 = ts + 500n
meas tran vint_pre find vi at=$&t3
meas tran vint_held find vi at=$&t4
let hold_drift_mv = (vint_held - vint_pre) * 1e3
let t5 = ts + 532n
let t6 = ts + 542n
meas tran vmax1 max vd from=$&t5 to=$&t6
meas tran vmin1 min vd from=$&t5 to=$&t6
let vpk_wake_v = vmax1
if -vmin1 > vmax1
  let vpk_wake_v = -vmin1
end
let t7 = ts + 990n
let t8 = ts + 1000n
meas tran vmax2 max vd from=$&t7 to=$&t8
meas tran vmin2 min vd from=$&t7 to=$&t8
let vpk_end_v = vmax2
if -vmin2 > vmax2
  let vpk_end_v = -vmin2
end

* wake recovery: from en rising to the end of the last 1 ns window whose swing lies more
* than 1 % from the final swing; read from the tank, so the detector's lag is in it
let tw = ts + 502.1n
let trec = tw
let tx = tw
while tx < t7
  let ty = tx + 1n
  meas tran wmax max vd from=$&tx to=$&ty
  meas tran wmin min vd from=$&tx to=$&ty
  let wpk = wmax
  if -wmin > wmax
    let wpk = -wmin
  end
  if abs(wpk - vpk_end_v) > 0.01 * vpk_end_v
    let trec = ty
  end
  let tx = ty
end
let recover_ns = (trec - tw) * 1e9
echo "start_ns = $&start_ns"
echo "settle_ns = $&settle_ns"
echo "vpk_v = $&vpk_v"
echo "vint_v = $&vint_v"
echo "os_pct = $&os_pct"
echo "pm_deg = $&pm_deg"
echo "hold_drift_mv = $&hold_drift_mv"
echo "vpk_wake_v = $&vpk_wake_v"
echo "vpk_end_v = $&vpk_end_v"
echo "recover_ns = $&recover_ns"
.endc
.end
