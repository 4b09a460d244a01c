* bank: 5-bit switched MIM bank with the tank's fixed capacitor
.subckt bank tp tn b0 b1 b2 b3 b4 vdd vss
* fixed part, about 0.9 pF across the tank (1.8 pF a side)
xc_fix tp tn sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* bit 0, the unit: 31 fF a side, 6.5 um switch; off drains sit at vdd through 20 kOhm
xc_p0 tp dp0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xc_n0 tn dn0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xm_sw0 dp0 b0 dn0 vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=14.16 ps=14.16
xr_p0 dp0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n0 dn0 bb0 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 1
xc_p1 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=7.75
xc_n1 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=7.75
xm_sw1 dp1 b1 dn1 vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=3.77 as=3.77 pd=28.32 ps=28.32
xr_p1 dp1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n1 dn1 bb1 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 2
xc_p2 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.65
xc_n2 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.65
xm_sw2 dp2 b2 dn2 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=56.64 ps=56.64
xr_p2 dp2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n2 dn2 bb2 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip2 bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 3
xc_p3 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=31.45
xc_n3 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=31.45
xm_sw3 dp3 b3 dn3 vss sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=15.08 as=15.08 pd=113.28 ps=113.28
xr_p3 dp3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n3 dn3 bb3 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip3 bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bit 4
xc_p4 tp dp4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=63.05
xc_n4 tn dn4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=63.05
xm_sw4 dp4 b4 dn4 vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=30.16 as=30.16 pd=226.56 ps=226.56
xr_p4 dp4 bb4 vss sky130_fd_pr__res_high_po_0p35 l=19
xr_n4 dn4 bb4 vss sky130_fd_pr__res_high_po_0p35 l=19
xm_ip4 bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_in4 bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
.ends bank
