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
vramp ramp 0 pwl(0 0.6 5u 0.6 13u 1.1 21u 0.6)
xr3 ramp vctrl 0 sky130_fd_pr__res_high_po_1p41 l=7.5
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* comparator, read by a kit flip-flop input
xwin vdd 0 vctrl clk hi vwin_hi vwin_lo high low vwin
xlh high 0 0 vdd vdd highb sky130_fd_sc_hd__inv_1
xll low 0 0 vdd vdd lowb sky130_fd_sc_hd__inv_1

.options method=trap
.tran 0.1n 21u 0 0.5n

.control
run
let tmp = v(vdd)[0]/2
set vhalf = "$&tmp"

* thresholds and vmid once the bias has settled
meas tran vmid_v find v(vmid) at=5u
meas tran vhi_v find v(vwin_hi) at=5u
meas tran vlo_v find v(vwin_lo) at=5u

* trip points on the rising and falling ramp
meas tran t_high_up when v(high)=$vhalf rise=1
meas tran t_low_up when v(low)=$vhalf fall=1
meas tran t_high_down when v(high)=$vhalf fall=1
meas tran t_low_down when v(low)=$vhalf rise=1
meas tran trip_high_up find v(vctrl) at=t_high_up
meas tran trip_low_up find v(vctrl) at=t_low_up
meas tran trip_high_down find v(vctrl) at=t_high_down
meas tran trip_low_down find v(vctrl) at=t_low_down

let trip_high_v = (trip_high_up + trip_high_down)/2
let trip_low_v = (trip_low_up + trip_low_down)/2
let high_err_mv = 1e3*(trip_high_v - vmid_v - 0.125)
let low_err_mv = 1e3*(trip_low_v - vmid_v + 0.125)
let hysteresis_mv = 1e3*max(abs(trip_high_up - trip_high_down), abs(trip_low_up - trip_low_down))
echo "vmid_v = $&vmid_v"
echo "vwin_hi_v = $&vhi_v"
echo "vwin_lo_v = $&vlo_v"
echo "trip_high_v = $&trip_high_v"
echo "trip_low_v = $&trip_low_v"
echo "high_err_mv = $&high_err_mv"
echo "low_err_mv = $&low_err_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
