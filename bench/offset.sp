* offset: static phase offset of detector and pump under the top's clock drivers and loads

.param tref = 8n
.param shift = 0
.param vc = 0.88

* fb source phase: the 250 MHz clock leads ref by the TSPC clock-to-qb delay
.param tfb = 1.8n

* supplies, the IP apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* control levels
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
vrunsrc runsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xrundrv runsrc 0 0 vbench vbench run sky130_fd_sc_hd__inv_2
xpumpdrv lo 0 0 vbench vbench pump_en sky130_fd_sc_hd__inv_2

* reference through a kit inverter as in the lock bench
vrefsrc refsrc 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
xrefdrv refsrc 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2

* ref_clk loads of the top, behind their clock buffer
xrefc ref_clk 0 0 vdd vdd refc sky130_fd_sc_hd__clkbuf_2
xtctl vdd 0 refc hi clk_ctl clk_ctlb tspc_div2
xrst vdd 0 refc run div_run restart
xrsti div_run 0 0 vdd vdd div_rst sky130_fd_sc_hd__inv_1
cw_ref ref_clk 0 10f
clctl clk_ctl 0 20f

* feedback: 250 MHz CMOS clock into the last divide-by-two, with the fb/2 stage on fb
vfbsrc fbsrc 0 pulse({vdd} 0 {tfb+shift} 100p 100p {tref/4-100p} {tref/2})
xfbdrv fbsrc 0 0 vbench vbench q250b sky130_fd_sc_hd__inv_2
xt3 vdd 0 q250b div_run fbb fb tspc_div2
xfbc fb 0 0 vdd vdd fbc sky130_fd_sc_hd__clkbuf_2
xt4 vdd 0 fbc div_run fb2 fb2b tspc_div2
cw_fb fb 0 10f
clfb2 fb2 0 10f

* bias, detector, pump, filter and preset as in the top
xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xpfd vdd 0 ref_clk fb pump_en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb iref pump_en vcp cp
xlpf vcp vctrl 0 lpf
xpre vdd 0 vctrl vmid lo preset
xvar 0 0 vctrl vbv varactor
cw_vctrl vctrl 0 15f
cw_up up 0 3f
cw_dn dn 0 3f
cw_upb upb 0 3f
cw_dnb dnb 0 3f
cw_iref iref 0 20f

* vcp held at the settled level to read the pump charge
vhold vcp 0 {vc}

.options method=trap
.tran 2p 120n

.control
op
let tmp = v(vdd)/2
set vhalf = "$&tmp"

* The pump's matching loop settles in about 12 cycles, so the charge is read on
* cycles 13 and 14. They are summed because fb/2 and clk_ctl alternate the loads.
foreach point 0 1
  let sh = 20e-12 + 20e-12*$point
  set shv = "$&sh"
  alterparam shift = $shv
  reset
  tran 2p 120n
  meas tran ska trig v(ref_clk) val=$vhalf rise=1 td=103n targ v(fb) val=$vhalf rise=1 td=103n
  meas tran skb trig v(ref_clk) val=$vhalf rise=1 td=111n targ v(fb) val=$vhalf rise=1 td=111n
  meas tran qa integ i(vhold) from=103n to=111n
  meas tran qb integ i(vhold) from=111n to=119n
  let skew_a_ps = 1e12*ska
  let skew_b_ps = 1e12*skb
  let q_a_fc = 1e15*qa
  let q_b_fc = 1e15*qb
  echo "skew_a_ps_$point = $&skew_a_ps"
  echo "skew_b_ps_$point = $&skew_b_ps"
  echo "q_a_fc_$point = $&q_a_fc"
  echo "q_b_fc_$point = $&q_b_fc"
  let tmp = (skew_a_ps + skew_b_ps)/2
  set s$point = "$&tmp"
  let tmp = q_a_fc + q_b_fc
  set q$point = "$&tmp"
end

* zero of the summed charge against the mean skew; positive is fb late
let offset = $s0 - $q0*($s1 - $s0)/($q1 - $q0)
let icp = 1e3*($q1 - $q0)/(2*($s1 - $s0))
echo "offset_ps = $&offset"
echo "icp_eff_ua = $&icp"
.endc
.end
