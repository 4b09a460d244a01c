* noise_lpf: loop filter noise on vctrl with the pump idle, and its transimpedance
* model/jitter.tcl sets vcp0 and runs the analyses.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
xi_en lo 0 0 vbench vbench en sky130_fd_sc_hd__inv_2

* pump enabled with both switches off, so its output is the idle one
xi_upb lo 0 0 vbench vbench upb sky130_fd_sc_hd__inv_2
xi_dnb lo 0 0 vbench vbench dnb sky130_fd_sc_hd__inv_2
xcp vdd 0 lo upb lo dnb iref en vcp cp

* filter, preset switch off, and the varactors with the tank at its DC level
xlpf vcp vctrl 0 lpf
xpre vdd 0 vctrl vmid lo preset
xvar 0 0 vctrl vbv varactor

* The idle pump leaves vcp without a DC path, so a noiseless 1 GOhm sets it at the lock
* voltage; at 1 kHz C1 alone is 4 MOhm.
vset vset 0 {vcp0}
rset vset vcp 1e9 noisy=0

* test current for the transimpedance
iin 0 vcp dc 0 ac 1

* wire loads of the top
cw_vctrl vctrl 0 15f
cw_vcp vcp 0 10f
cw_iref iref 0 20f
