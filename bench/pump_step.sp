* pump_step: settling of the matching loop and the dump follower after a vcp step

* supply and reference current; both switches on, so vcp only moves the replica
vdd vdd 0 {vdd}
iiref vdd iref 20u
ven en 0 {vdd}
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
xiu1 upin 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xiu2 upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xid1 dnin 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xid2 dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xcp vdd 0 up upb dn dnb iref en vcp cp
* 1.2 us a step, because the matching amplifier sees vcp through a 110 ns low-pass
vhold vcp 0 pwl(0 0.85 100n 0.85 100.1n 0.95 1300n 0.95 1300.1n 0.75)

.control
tran 0.1n 2500n
* peak and settled replica error after each step
meas tran vr1 max v(xcp.vrep) from=100n to=1300n
meas tran vs1 avg v(xcp.vrep) from=1250n to=1300n
meas tran vr2 min v(xcp.vrep) from=1300n to=2500n
meas tran vs2 avg v(xcp.vrep) from=2450n to=2500n
meas tran t1 when v(xcp.vrep)=0.94 cross=1
meas tran t2 when v(xcp.vrep)=0.76 cross=1
let over1_mv = 1000*(vr1-vs1)
let over2_mv = 1000*(vs2-vr2)
let rise_ns = 1e9*(t1-100n)
let fall_ns = 1e9*(t2-1300n)
echo "step_up_overshoot_mv = $&over1_mv"
echo "step_down_overshoot_mv = $&over2_mv"
echo "step_up_90pct_ns = $&rise_ns"
echo "step_down_90pct_ns = $&fall_ns"
.endc
.end
