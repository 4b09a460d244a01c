* preset_vmid: preset from both window ends with vmid from the bias block

* supply, one bias block per half, enabled from t = 0 so the operating point settles it
vdd vdd 0 {vdd}
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
xbias_lo vdd 0 bias_en iref_lo vref_lo vbn_lo vcm_lo vbv_lo vmid_lo vwin_hi_lo vwin_lo_lo bias
xm_iref_lo iref_lo iref_lo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
rl_vbv_lo vbv_lo 0 171k
xbias_hi vdd 0 bias_en iref_hi vref_hi vbn_hi vcm_hi vbv_hi vmid_hi vwin_hi_hi vwin_lo_hi bias
xm_iref_hi iref_hi iref_hi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
rl_vbv_hi vbv_hi 0 171k

* preset asserted at 10 ns through a kit inverter
venin enin 0 pulse({vdd} 0 10n 100p 100p 20u 40u)
xien enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* filter and varactor estimate on vctrl, pump side open, from 0.35 V and from 1.35 V
xp_lo vdd 0 vctrl_lo vmid_lo en preset
xf_lo vcp_lo vctrl_lo 0 lpf
cvar_lo vctrl_lo 0 0.5p
xp_hi vdd 0 vctrl_hi vmid_hi en preset
xf_hi vcp_hi vctrl_hi 0 lpf
cvar_hi vctrl_hi 0 0.5p
.ic v(vctrl_lo)=0.35 v(vcp_lo)=0.35 v(xf_lo.zr)=0.35
.ic v(vctrl_hi)=1.35 v(vcp_hi)=1.35 v(xf_hi.zr)=1.35

.control
tran 1n 4u

* The search samples the edge count 256 ns after preset rises, and the count's two-flop
* synchroniser moves the edges it sees up to two 16 ns cycles earlier, so the error is
* judged from 224 ns after the en edge to the end of the 3.072 us window.
define settle(x, xf, tol, t0, win) vecmax((time - t0) * win * (abs(x - xf) gt tol))
let win = (time gt 10.1n)
let count = (time ge 234n) * (time le 3.34u)
meas tran vmid_set_lo find v(vmid_lo) at=9n
meas tran vmid_min_lo min v(vmid_lo) from=10n to=4u
meas tran vmid_max_lo max v(vmid_lo) from=10n to=4u
meas tran vctrl_224_lo find v(vctrl_lo) at=234n
meas tran vctrl_256_lo find v(vctrl_lo) at=266n
let settle_lo = settle(v(vctrl_lo), vmid_set_lo, 0.01, 10.1n, win) * 1e9
let error_224_lo = 1000*(vctrl_224_lo - vmid_set_lo)
let error_256_lo = 1000*(vctrl_256_lo - vmid_set_lo)
let error_count_lo = 1000*vecmax(count * abs(v(vctrl_lo) - vmid_set_lo))
let swing_lo = 1000*(vmid_max_lo - vmid_min_lo)

meas tran vmid_set_hi find v(vmid_hi) at=9n
meas tran vmid_min_hi min v(vmid_hi) from=10n to=4u
meas tran vmid_max_hi max v(vmid_hi) from=10n to=4u
meas tran vctrl_224_hi find v(vctrl_hi) at=234n
meas tran vctrl_256_hi find v(vctrl_hi) at=266n
let settle_hi = settle(v(vctrl_hi), vmid_set_hi, 0.01, 10.1n, win) * 1e9
let error_224_hi = 1000*(vctrl_224_hi - vmid_set_hi)
let error_256_hi = 1000*(vctrl_256_hi - vmid_set_hi)
let error_count_hi = 1000*vecmax(count * abs(v(vctrl_hi) - vmid_set_hi))
let swing_hi = 1000*(vmid_max_hi - vmid_min_hi)

echo "vmid_v_from_lo = $&vmid_set_lo"
echo "vmid_v_from_hi = $&vmid_set_hi"
echo "settle_10mv_ns_from_lo = $&settle_lo"
echo "settle_10mv_ns_from_hi = $&settle_hi"
echo "error_224ns_mv_from_lo = $&error_224_lo"
echo "error_224ns_mv_from_hi = $&error_224_hi"
echo "error_256ns_mv_from_lo = $&error_256_lo"
echo "error_256ns_mv_from_hi = $&error_256_hi"
echo "error_count_mv_from_lo = $&error_count_lo"
echo "error_count_mv_from_hi = $&error_count_hi"
echo "vmid_swing_mv_from_lo = $&swing_lo"
echo "vmid_swing_mv_from_hi = $&swing_hi"
.endc
.end
