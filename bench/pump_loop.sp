* pump_loop: detector, pump and filter in one, the sign of the phase-to-vctrl gain

.param tref = 8n
.param lead = 0.3n

* supply and reference current
vdd vdd 0 {vdd}
iiref vdd iref 20u

* reference and feedback through kit inverters; lead > 0 delays fb
vrefin refin 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
vfbin fbin 0 pulse({vdd} 0 {2n+lead} 100p 100p {tref/2-100p} {tref})
xiref refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
ven en 0 {vdd}

* detector, pump, filter, preset held off, varactor estimate
xpfd vdd 0 ref fb en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb iref en vcp cp
xf vcp vctrl 0 lpf
xpre vdd 0 vctrl vmid 0 preset
vmid vmid 0 0.85
cvar vctrl 0 0.5p
.ic v(vcp)=0.85 v(vctrl)=0.85 v(xf.zr)=0.85

.control
* ref leading fb by 0.3 ns, then lagging by 0.3 ns
alterparam lead = 0.3n
reset
tran 5p 82n
meas tran va find v(vctrl) at=1n
meas tran vb find v(vctrl) at=81n
let tmp = vb-va
set dlead = "$&tmp"
alterparam lead = -0.3n
reset
tran 5p 82n
meas tran vc find v(vctrl) at=1n
meas tran vd find v(vctrl) at=81n
let dlag = vd-vc
let lead_mv = 1000*{$dlead}
let lag_mv = 1000*dlag
let sign = ({$dlead} gt 0) * (dlag lt 0)
echo "vctrl_step_lead_mv = $&lead_mv"
echo "vctrl_step_lag_mv = $&lag_mv"
echo "gain_sign = $&sign"
.endc
.end
