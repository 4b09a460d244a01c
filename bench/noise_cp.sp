* noise_cp: pump and its bias with vcp held at the lock voltage, switch state from up and dn
* model/jitter.tcl sets vcp0, up and dn and runs the states.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

* enable and switch state through kit inverters, as the PFD's drivers would
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
xi_en lo 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
vupin upin 0 {vdd*(1-up)}
vdnin dnin 0 {vdd*(1-dn)}
xi_up upin 0 0 vbench vbench up sky130_fd_sc_hd__inv_2
xi_upb up 0 0 vbench vbench upb sky130_fd_sc_hd__inv_2
xi_dn dnin 0 0 vbench vbench dn sky130_fd_sc_hd__inv_2
xi_dnb dn 0 0 vbench vbench dnb sky130_fd_sc_hd__inv_2

xcp vdd 0 up upb dn dnb iref en vcp cp

* vcp held where the loop locks; the output current as a voltage for .noise
vfcp vcp 0 dc {vcp0} ac 1
bout nout 0 v = i(vfcp)

* wire loads of the top
cw_iref iref 0 20f
cw_up up 0 3f
cw_dn dn 0 3f
cw_upb upb 0 3f
cw_dnb dnb 0 3f
