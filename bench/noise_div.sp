* noise_div: feedback path from the buffer to the PFD's dn output, loaded as in the top
* model/jitter.tcl adds either the tank drive and the enable step, or the held nodes.

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xbias vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xmref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

xtie 0 0 vbench vbench hi lo sky130_fd_sc_hd__conb_1
xi_en lo 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
xi_run lo 0 0 vbench vbench div_run sky130_fd_sc_hd__inv_2
xi_rst div_run 0 0 vbench vbench div_rst sky130_fd_sc_hd__inv_1
xi_ref hi 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2

* 4 GHz path
xbuf vdd 0 tp tn vbn vcm clk4g_p clk4g_n vco_buf
cl4p clk4g_p 0 50f
cl4n clk4g_n 0 50f
xdiv4 vdd 0 clk4g_n clk4g_p vbn div_rst d2p d2n cml_div2
xdiv2 vdd 0 d2p d2n vbn div_rst d1p d1n cml_div2 wtail=10 lload=3.6
xconv vdd 0 d1n d1p c1g cml2cmos
xspine vdd 0 c1g clk1g clk_buf
cspine clk1g 0 200f

* feedback divider and the side divider on the fb buffer
xt1 vdd 0 c1g div_run q500 q500b tspc_div2
xt2 vdd 0 q500 div_run q250 q250b tspc_div2
xt3 vdd 0 q250b div_run fbb fb tspc_div2
xfbc fb 0 0 vdd vdd fbc sky130_fd_sc_hd__clkbuf_2
xt4 vdd 0 fbc div_run fb2 fb2b tspc_div2

* The reference rests low, so the first fb edge after pump_en rises sets dn and nothing
* resets it. The ref side is the same flip-flop and driver.
xpfd vdd 0 ref_clk fb pump_en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb iref pump_en vcp cp
vfcp vcp 0 dc {vcp0}

* wire loads of the top
cw_tp tp 0 4f
cw_tn tn 0 4f
cw_ref ref_clk 0 10f
cw_fb fb 0 10f
cw_up up 0 3f
cw_dn dn 0 3f
cw_upb upb 0 3f
cw_dnb dnb 0 3f
cw_d2p d2p 0 5f
cw_d2n d2n 0 5f
cw_d1p d1p 0 5f
cw_d1n d1n 0 5f
cw_c1g c1g 0 10f
cw_iref iref 0 20f
