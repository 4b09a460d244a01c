* bank: 5-bit switched MIM bank with the tank's fixed capacitor
.subckt bank tp tn b0 b1 b2 b3 b4 vdd vss
* fixed part, about 0.8 pF across the tank, in two halves facing opposite ways so that
* their bottom plates load both sides alike. It is 0.1 pF less than the schematic alone
* would take, because the drawn cells' tank wiring adds that much across the tank.
xc_fix0 tp tn sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xc_fix1 tn tp sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95

* off-drain bias, 0.58 vdd (1.04 V at 1.8 V)
* Off drains sit here rather than at vdd, so the gate-drain voltage of an off switch
* stays under 1.95 V and the drains stay above vss for up to about 1.8 V of peak
* differential swing. The 4 pF holds it while a large bit charges its plates.
xr_btop vdd voff vss sky130_fd_pr__res_high_po_0p35 l=24.1
xr_bbot voff vss vss sky130_fd_pr__res_high_po_0p35 l=33.6
xc_boff0 voff vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_boff1 voff vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_boff2 voff vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_boff3 voff vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bit 0: one 31 fF unit plate a side and a 6.5 um switch; each bit doubles both.
* The bias pMOS has its well on voff, because with the well at vdd its threshold nears the
* 1 V of gate drive at ss -40 C.
xc_p0_0 tp dp0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n0_0 tn dn0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xm_sw0 dp0 b0 dn0 vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=14.16 ps=14.16
xr_p0 dp0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n0 dn0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip0 bb0 b0 voff voff sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 1
xc_p1_0 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p1_1 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n1_0 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n1_1 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xm_sw1 dp1 b1 dn1 vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=3.77 as=3.77 pd=28.32 ps=28.32
xr_p1 dp1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n1 dn1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip1 bb1 b1 voff voff sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 2
xc_p2_0 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p2_1 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p2_2 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p2_3 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n2_0 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n2_1 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n2_2 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n2_3 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xm_sw2 dp2 b2 dn2 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=56.64 ps=56.64
xr_p2 dp2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n2 dn2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip2 bb2 b2 voff voff sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 3
xc_p3_0 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_1 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_2 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_3 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_4 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_5 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_6 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p3_7 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_0 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_1 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_2 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_3 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_4 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_5 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_6 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n3_7 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xm_sw3 dp3 b3 dn3 vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=15.08 as=15.08 pd=113.28 ps=113.28
xr_p3 dp3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n3 dn3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip3 bb3 b3 voff voff sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 4
xc_p4_0 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_1 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_2 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_3 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_4 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_5 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_6 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_7 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_8 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_9 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_10 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_11 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_12 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_13 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_14 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_p4_15 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_0 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_1 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_2 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_3 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_4 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_5 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_6 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_7 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_8 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_9 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_10 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_11 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_12 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_13 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_14 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n4_15 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xm_sw4 dp4 b4 dn4 vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=30.16 as=30.16 pd=226.56 ps=226.56
xr_p4 dp4 bb4 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n4 dn4 bb4 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip4 bb4 b4 voff voff sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
.ends bank
