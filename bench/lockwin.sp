* lockwin: lock window flags fb early and late by 200 ps, and not a locked cycle

.param tref = 8n
.param lead = 0

* supplies, split from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
iiref vdd iref 20u

* reference and feedback through kit inverters; lead > 0 delays fb
vrefin refin 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
vfbin fbin 0 pulse({vdd} 0 {2n+lead} 100p 100p {tref/2-100p} {tref})
xiref refin 0 0 vbench vbench ref sky130_fd_sc_hd__inv_2
xifb fbin 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1

* detector and pump as in the top, the window on the detector's outputs
xpfd vdd 0 ref fb hi up upb dn dnb pfd
xcp vdd 0 up upb dn dnb iref hi vcp cp
vhold vcp 0 0.85
xwin vdd 0 up dn ref fb late lockwin
xload late 0 0 vdd vdd lateb sky130_fd_sc_hd__inv_1
cw_up up 0 3f
cw_dn dn 0 3f
cw_ref ref 0 10f
cw_fb fb 0 10f

.options method=trap
.tran 5p 28n

.control
op
let tmp = v(vdd)/2
set vhalf = "$&tmp"

* locked: the sampling point against the end of the UP and DN pulses
alterparam lead = 0
reset
run
meas tran upfall trig v(ref) val=$vhalf rise=2 targ v(up) val=$vhalf fall=2
meas tran dnfall trig v(ref) val=$vhalf rise=2 targ v(dn) val=$vhalf fall=2
meas tran sample trig v(ref) val=$vhalf rise=2 targ v(xwin.refd) val=$vhalf rise=2
meas tran tr trig v(up) val=$vhalf rise=2 targ v(up) val=$vhalf fall=2
meas tran late_locked max v(late) from=20n to=28n
let sample_ps = 1e12*sample
let up_end_ps = 1e12*upfall
let dn_end_ps = 1e12*dnfall
let tr_ps = 1e12*tr
let margin_ps = 1e12*(sample - max(upfall, dnfall))
echo "tr_ps = $&tr_ps"
echo "up_end_ps = $&up_end_ps"
echo "dn_end_ps = $&dn_end_ps"
echo "sample_ps = $&sample_ps"
echo "margin_ps = $&margin_ps"
let flag_locked = late_locked gt $vhalf
echo "flag_locked = $&flag_locked"

* fb late by 200 ps
alterparam lead = 200p
reset
run
meas tran late_fb_late min v(late) from=20n to=28n
let flag_fb_late = late_fb_late gt $vhalf
echo "flag_fb_late = $&flag_fb_late"

* fb early by 200 ps
alterparam lead = -200p
reset
run
meas tran late_fb_early min v(late) from=20n to=28n
let flag_fb_early = late_fb_early gt $vhalf
echo "flag_fb_early = $&flag_fb_early"
.endc
.end
