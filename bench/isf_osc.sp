* isf_osc: oscillator with its load and the bias block, for the impulse sensitivity run
* model/jitter.tcl sets code and adds the kick, vcp, vbv, hold and vint sources.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bias, with the pump's reference diode on iref
xbias vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xmref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* controls through kit inverters
xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
vb0 b0_in 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vb1 b1_in 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vb2 b2_in 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vb3 b3_in 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vb4 b4_in 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
xi_b0 b0_in 0 0 vbench vbench b0 sky130_fd_sc_hd__inv_2
xi_b1 b1_in 0 0 vbench vbench b1 sky130_fd_sc_hd__inv_2
xi_b2 b2_in 0 0 vbench vbench b2 sky130_fd_sc_hd__inv_2
xi_b3 b3_in 0 0 vbench vbench b3 sky130_fd_sc_hd__inv_2
xi_b4 b4_in 0 0 vbench vbench b4 sky130_fd_sc_hd__inv_2
xi_en lo 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
xi_rst hi 0 0 vbench vbench rst sky130_fd_sc_hd__inv_2

* tank and oscillator, AAC running
xcoil tp tn 0 coil
xcore vdd tp tn vtail en vco_core
xvar tp tn vctrl vbv varactor
xbank tp tn b0 b1 b2 b3 b4 vdd 0 bank
xaac vdd 0 tp tn vref en hold vtail aac

* tuning through the loop filter, preset switch off
xlpf vcp vctrl 0 lpf
xpre vdd 0 vctrl vmid lo preset

* load: buffer, first divider, clk4g pads
xbuf vdd 0 tp tn vbn vcm clk4g_p clk4g_n vco_buf
cl4p clk4g_p 0 50f
cl4n clk4g_n 0 50f
xdiv4 vdd 0 clk4g_n clk4g_p vbn rst d2p d2n cml_div2
cl2p d2p 0 20f
cl2n d2n 0 20f

* wire loads of the top
cw_tp tp 0 4f
cw_tn tn 0 4f
cw_vctrl vctrl 0 15f
cw_vcp vcp 0 10f
cw_vtail vtail 0 5f
