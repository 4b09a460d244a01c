* vwin: trip points of the window comparator against the bias block's vmid

* supplies, split from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1

* bias block on from the start
xbias vdd 0 hi iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xdiode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* clk_ctl at 62.5 MHz through a kit inverter
vclksrc clksrc 0 pulse({vdd} 0 1n 100p 100p 7.9n 16n)
xclkdrv clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2

* vctrl: 0.6 V while the bias settles, up to 1.1 V and back, through the filter's 2 kOhm
* and about 1 pF of filter and varactor capacitance
vramp ramp 0 pwl(0 0.6 8u 0.6 16u 1.1 24u 0.6)
xr3 ramp vctrl 0 sky130_fd_pr__res_high_po_1p41 l=7.5
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* comparator, read by a kit flip-flop input
xwin vdd 0 vctrl clk hi vwin_hi vwin_lo high low vwin
xlh high 0 0 vdd vdd highb sky130_fd_sc_hd__inv_1
xll low 0 0 vdd vdd lowb sky130_fd_sc_hd__inv_1

.options method=trap
.tran 0.1n 24u 0 0.5n

.control
run
let tmp = v(vdd)[0]/2
set vhalf = "$&tmp"

* thresholds and vmid once the bias has settled
meas tran vmid_v find v(vmid) at=8u
meas tran vhi_v find v(vwin_hi) at=8u
meas tran vlo_v find v(vwin_lo) at=8u

* trip points on the rising and falling ramp, with vmid and the taps at the same instants
meas tran t_high_up when v(high)=$vhalf rise=1 from=8u
meas tran t_low_up when v(low)=$vhalf fall=1 from=8u
meas tran t_high_down when v(high)=$vhalf fall=1 from=16u
meas tran t_low_down when v(low)=$vhalf rise=1 from=16u
meas tran trip_high_up find v(vctrl) at=t_high_up
meas tran trip_low_up find v(vctrl) at=t_low_up
meas tran trip_high_down find v(vctrl) at=t_high_down
meas tran trip_low_down find v(vctrl) at=t_low_down
meas tran ref_high_up find v(vmid) at=t_high_up
meas tran ref_low_up find v(vmid) at=t_low_up
meas tran ref_high_down find v(vmid) at=t_high_down
meas tran ref_low_down find v(vmid) at=t_low_down
meas tran tap_high_up find v(vwin_hi) at=t_high_up
meas tran tap_high_down find v(vwin_hi) at=t_high_down
meas tran tap_low_up find v(vwin_lo) at=t_low_up
meas tran tap_low_down find v(vwin_lo) at=t_low_down

* worst of both ramp directions against vmid +- 0.125 V at the trip, the comparator
* against its own tap, and the hysteresis
let eh1 = trip_high_up - ref_high_up - 0.125
let eh2 = trip_high_down - ref_high_down - 0.125
let el1 = trip_low_up - ref_low_up + 0.125
let el2 = trip_low_down - ref_low_down + 0.125
let high_err_mv = 1e3*((abs(eh1) ge abs(eh2))*eh1 + (abs(eh1) lt abs(eh2))*eh2)
let low_err_mv = 1e3*((abs(el1) ge abs(el2))*el1 + (abs(el1) lt abs(el2))*el2)
let ch1 = trip_high_up - tap_high_up
let ch2 = trip_high_down - tap_high_down
let cl1 = trip_low_up - tap_low_up
let cl2 = trip_low_down - tap_low_down
let cmp_high_mv = 1e3*((abs(ch1) ge abs(ch2))*ch1 + (abs(ch1) lt abs(ch2))*ch2)
let cmp_low_mv = 1e3*((abs(cl1) ge abs(cl2))*cl1 + (abs(cl1) lt abs(cl2))*cl2)
let trip_high_v = (trip_high_up + trip_high_down)/2
let trip_low_v = (trip_low_up + trip_low_down)/2
let hysteresis_mv = 1e3*max(abs(trip_high_up - trip_high_down), abs(trip_low_up - trip_low_down))
let vhi_drift_mv = 1e3*(tap_high_down - tap_high_up)
echo "vmid_v = $&vmid_v"
echo "vwin_hi_v = $&vhi_v"
echo "vwin_lo_v = $&vlo_v"
echo "trip_high_v = $&trip_high_v"
echo "trip_low_v = $&trip_low_v"
echo "high_err_mv = $&high_err_mv"
echo "low_err_mv = $&low_err_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "cmp_high_mv = $&cmp_high_mv"
echo "cmp_low_mv = $&cmp_low_mv"
echo "vhi_drift_mv = $&vhi_drift_mv"
.endc
.end
