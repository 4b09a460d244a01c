* bias: start-up, enable and DC outputs with the pump diode and a CML unit as loads

* supply ramps from 0 in 1 us
vsup vdd 0 pwl(0 0 1u {vdd})

* en from a kit inverter; low from 15 us to 20 us
vctl ctl 0 pwl(0 0 15u 0 15.0001u {vdd} 20u {vdd} 20.0001u 0)
xinv ctl 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

* pump diode (nfet 2/1) on iref
vsiref iref ipin 0
xdiode ipin ipin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* the pump's x10 mirror, drain held at 0.9 V; settling is read here because the
* diode's own current carries trap ringing at the 1 % level
vicp icpd 0 0.9
xicp icpd ipin 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=51.6 ps=51.6

* CML unit (nfet 1/0.5) on vbn, drain held at 0.6 V
vunit ud 0 0.6
xunit ud vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
* gates of 4 mA of CML tails on vbn
xtails td vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=161.16 ps=161.16
vtails td 0 0.6

* 1 pF on each voltage output
xlref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* the AAC's detector bias divider on vref, as in ip/aac.spice
xlreft vref lrefm 0 sky130_fd_pr__res_high_po_0p35 l=55.6
xlrefb lrefm 0 0 sky130_fd_pr__res_high_po_0p35 l=143.1
xlcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlbv vbv 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Icp*R: 13 kOhm of each high_po width, read with a 1 V source; the loop
* filter's R1 is res_high_po_1p41
vr1 r1 0 1
xr069 r1 0 0 sky130_fd_pr__res_high_po_0p69 l=26
vr2 r2 0 1
xr035 r2 0 0 sky130_fd_pr__res_high_po_0p35 l=13
vr3 r3 0 1
xr141 r3 0 0 sky130_fd_pr__res_high_po_1p41 l=54

.control
tran 5n 30u 0 20n uic

* values after power-up, at 14 us
meas tran iref_a avg i(vsiref) from=13u to=14u
meas tran vref_v find v(vref) at=14u
meas tran vcm_v find v(vcm) at=14u
meas tran vbv_v find v(vbv) at=14u
meas tran vmid_v find v(vmid) at=14u
meas tran vbn_v find v(vbn) at=14u
meas tran ipin_v find v(ipin) at=14u
meas tran iunit_a avg i(vunit) from=13u to=14u
meas tran icp_a avg i(vicp) from=13u to=14u
meas tran isup_a avg i(vsup) from=13u to=14u
meas tran isup_off_a avg i(vsup) from=19u to=19.9u
meas tran iref_off_a avg i(vsiref) from=19u to=19.9u
meas tran vbn_off_v find v(vbn) at=19.9u
meas tran vmid_off_v find v(vmid) at=19.9u
meas tran vbv_off_v find v(vbv) at=19.9u

let iref_ua = iref_a*1e6
let iunit_ua = -iunit_a*1e6
let icp_ua = -icp_a*1e6
let isup_ua = -isup_a*1e6
let isup_off_ua = -isup_off_a*1e6
let iref_off_ua = iref_off_a*1e6
let pbias_mw = isup_ua*1e-3*v(vdd)[length(time)-1]

* settling to 1 % of the 14 us value: time from t0 to the last sample outside
* the band, within win (same definition as bench/bias_check.sp)
define settle(x, xf, tol, t0, win) vecmax((time - t0) * win * (abs(x - xf) gt tol))
let win1 = (time gt 0) * (time lt 14.9u)
let win2 = (time gt 20u)
let icp_settle_us = settle(i(vicp), icp_a, abs(0.01*icp_a), 0, win1) * 1e6
let vbv_settle_us = settle(v(vbv), vbv_v, 0.01*vbv_v, 0, win1) * 1e6
let vmid_settle_us = settle(v(vmid), vmid_v, 0.01*vmid_v, 0, win1) * 1e6
let vbn_settle_us = settle(v(vbn), vbn_v, 0.01*vbn_v, 0, win1) * 1e6
let icp_en_settle_us = settle(i(vicp), icp_a, abs(0.01*icp_a), 20u, win2) * 1e6
let vbv_en_settle_us = settle(v(vbv), vbv_v, 0.01*vbv_v, 20u, win2) * 1e6
let vmid_en_settle_us = settle(v(vmid), vmid_v, 0.01*vmid_v, 20u, win2) * 1e6

* resistors under the same corner
let last = length(time) - 1
let r035 = 1/(-i(vr2)[last])
let r141_ohm = 1/(-i(vr3)[last])
let r069 = 1/(-i(vr1)[last])
let icp_r069_v = 10*iref_ua*1e-6*r069
let icp_r035_v = 10*iref_ua*1e-6*r035
let icp_r141_v = 10*iref_ua*1e-6*r141_ohm

echo "iref_ua = $&iref_ua"
echo "ipin_v = $&ipin_v"
echo "vref_v = $&vref_v"
echo "vcm_v = $&vcm_v"
echo "vbv_v = $&vbv_v"
echo "vmid_v = $&vmid_v"
echo "vbn_v = $&vbn_v"
echo "iunit_ua = $&iunit_ua"
echo "icp_ua = $&icp_ua"
echo "isup_ua = $&isup_ua"
echo "pbias_mw = $&pbias_mw"
echo "isup_off_ua = $&isup_off_ua"
echo "iref_off_ua = $&iref_off_ua"
echo "vbn_off_v = $&vbn_off_v"
echo "vmid_off_v = $&vmid_off_v"
echo "vbv_off_v = $&vbv_off_v"
echo "icp_settle_us = $&icp_settle_us"
echo "vbv_settle_us = $&vbv_settle_us"
echo "vmid_settle_us = $&vmid_settle_us"
echo "vbn_settle_us = $&vbn_settle_us"
echo "icp_en_settle_us = $&icp_en_settle_us"
echo "vbv_en_settle_us = $&vbv_en_settle_us"
echo "vmid_en_settle_us = $&vmid_en_settle_us"
echo "r141_ohm = $&r141_ohm"
echo "icp_r141_v = $&icp_r141_v"
echo "icp_r069_v = $&icp_r069_v"
echo "icp_r035_v = $&icp_r035_v"
.endc
.end
