* preset_vmid: preset from the bottom of the window with vmid from the bias block's follower

* supply, bias enabled from t = 0 so the operating point settles it
vdd vdd 0 {vdd}
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
xbias vdd 0 bias_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
rl_vbv vbv 0 171k

* preset asserted at 10 ns through a kit inverter
venin enin 0 pulse({vdd} 0 10n 100p 100p 20u 40u)
xien enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* filter and varactor estimate on vctrl, pump side open
xp vdd 0 vctrl vmid en preset
xf vcp vctrl 0 lpf
cvar vctrl 0 0.5p
.ic v(vctrl)=0.35 v(vcp)=0.35 v(xf.zr)=0.35

.control
tran 1n 6u

* vctrl against vmid as the bias block holds it before the preset, 10 mV band, time from the en edge
meas tran vmid_set find v(vmid) at=9n
meas tran vmid_min min v(vmid) from=10n to=6u
meas tran vctrl_250 find v(vctrl) at=260.1n
meas tran vctrl_end find v(vctrl) at=6u
define settle(x, xf, tol, t0, win) vecmax((time - t0) * win * (abs(x - xf) gt tol))
let win = (time gt 10.1n)
let settle_10mv_ns = settle(v(vctrl), vmid_set, 0.01, 10.1n, win) * 1e9
let error_250ns_mv = 1000*(vctrl_250 - vmid_set)
let error_6us_mv = 1000*(vctrl_end - vmid_set)
let vmid_dip_mv = 1000*(vmid_min - vmid_set)
echo "vmid_v = $&vmid_set"
echo "settle_10mv_ns = $&settle_10mv_ns"
echo "error_250ns_mv = $&error_250ns_mv"
echo "error_6us_mv = $&error_6us_mv"
echo "vmid_dip_mv = $&vmid_dip_mv"
.endc
.end
