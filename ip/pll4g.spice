* pll4g: 4.0 GHz charge-pump LC PLL, analog top

.subckt pll4g vdd vss ref_clk pll_en pump_en run preset hold b0 b1 b2 b3 b4
+ clk4g_p clk4g_n clk1g clk_ctl fb2 late window_en window_high window_low

* bias
xbias vdd vss pll_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

* oscillator
xcoil tp tn vss coil
xcore vdd tp tn vtail pll_en vco_core
xvar tp tn vctrl vbv varactor
xbank tp tn b0 b1 b2 b3 b4 vdd vss bank
xaac vdd vss tp tn vref pll_en hold vtail aac

* 4 GHz path
xbuf vdd vss tp tn vbn vcm clk4g_p clk4g_n vco_buf
xdiv4 vdd vss clk4g_n clk4g_p vbn div_rst d2p d2n cml_div2
xdiv2 vdd vss d2p d2n vbn div_rst d1p d1n cml_div2 wtail=10 lload=3.6
xconv vdd vss d1n d1p c1g cml2cmos
xspine vdd vss c1g clk1g clk_buf

* feedback divider, 1 GHz to 125 MHz
xt1 vdd vss c1g div_run q500 q500b tspc_div2
xt2 vdd vss q500 div_run q250 q250b tspc_div2
xt3 vdd vss q250b div_run fbb fb tspc_div2
xt4 vdd vss fbc div_run fb2 fb2b tspc_div2
xtctl vdd vss refc pll_en clk_ctl clk_ctlb tspc_div2

* Kit clock buffers take the restart flop and both side dividers off the PFD inputs.
* Their loads slowed ref_clk by 33 ps against fb, which left 18 ps of static offset.
xrefc ref_clk vss vss vdd vdd refc sky130_fd_sc_hd__clkbuf_2
xfbc fb vss vss vdd vdd fbc sky130_fd_sc_hd__clkbuf_2

* divider restart on a reference edge
xrst vdd vss refc run div_run restart
xrsti div_run vss vss vdd vdd div_rst sky130_fd_sc_hd__inv_1

* phase detector, pump, filter
xpfd vdd vss ref_clk fb pump_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb iref pump_en vcp cp
xlpf vcp vctrl vss lpf
xpre vdd vss vctrl vmid preset preset

* lock window and vctrl window for the logic
* The window's delay cells hang on both detector inputs alike, so they add no skew.
xlockwin vdd vss up dn ref_clk fb late lockwin
xvwin vdd vss vctrl clk_ctl window_en vwin_hi vwin_lo window_high window_low vwin

* estimated wire loads; the tank's are the coil's and the core's leads, as the bank and
* varactor wiring is in their extracted netlists
cw_tp tp vss 4f
cw_tn tn vss 4f
cw_vctrl vctrl vss 15f
cw_vcp vcp vss 10f
cw_ref ref_clk vss 10f
cw_fb fb vss 10f
cw_up up vss 3f
cw_dn dn vss 3f
cw_upb upb vss 3f
cw_dnb dnb vss 3f
cw_d2p d2p vss 5f
cw_d2n d2n vss 5f
cw_d1p d1p vss 5f
cw_d1n d1n vss 5f
cw_c1g c1g vss 10f
cw_iref iref vss 20f
cw_vtail vtail vss 5f
cw_late late vss 5f
cw_vwin_hi vwin_hi vss 20f
cw_vwin_lo vwin_lo vss 20f

.ends pll4g
