* noise_pfd: detector and pump in lock, for the reset pulse that sets the pump's on-time
* model/jitter.tcl sets vcp0 and tref and runs the transient.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
xi_en lo 0 0 vbench vbench en sky130_fd_sc_hd__inv_2

* ref and fb with coincident edges, through kit inverters
vrefin refin 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
vfbin fbin 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
xiref refin 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2
xifb fbin 0 0 vbench vbench fb sky130_fd_sc_hd__inv_2

xpfd vdd 0 ref_clk fb en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb iref en vcp cp
vfcp vcp 0 dc {vcp0}

* wire loads of the top
cw_ref ref_clk 0 10f
cw_fb fb 0 10f
cw_up up 0 3f
cw_dn dn 0 3f
cw_upb upb 0 3f
cw_dnb dnb 0 3f
cw_iref iref 0 20f
