* aac: automatic amplitude control
.subckt aac vdd vss tp tn vref en hold vtail
* hold inverter and reset (en and hold both low)
xm_hb_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_hb_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
xm_rst_p1 nor_a en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_rst_p2 rst hold nor_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm_rst_n1 rst en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
xm_rst_n2 rst hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* peak detectors
* about 100 fF coupling against about 16 fF of gate; 100 kOhm bias far above its reactance
xc_dp tp gdp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_dn tn gdn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xr_gp gdp vgd vss sky130_fd_pr__res_high_po_0p35 l=99
xr_gn gdn vgd vss sky130_fd_pr__res_high_po_0p35 l=99
* 8/0.5 devices, matched to the replica; at this low current density their overdrive, and
* with it the set swing, moves little over corner and temperature.
* 40 kOhm and 0.25 pF put the hold pole near 16 MHz
xm_dp vdd gdp vdet vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm_dn vdd gdn vdet vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xr_det vdet vss vss sky130_fd_pr__res_high_po_0p35 l=39
xc_det vdet vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* replica at vref, same devices
* The detector conducts only near the peaks, at several times its mean current. The replica
* runs at five times that mean, so its Vgs tracks the detector's peak Vgs over temperature
* and corner. Loaded like the detector, it set a swing 0.26 V higher at ff 125 C than at
* ss -40 C, and at eight times the mean the swing fell by 70-85 mV from -40 to 125 C.
xm_rp vdd vref vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm_rn vdd vref vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
* load of five copies of xr_det, so the ratio holds over the sheet's corners; a single
* l = 4 piece has a mismatch sigma of 2.4 % against 0.7 % for l = 39
xr_rep1 vrep vss vss sky130_fd_pr__res_high_po_0p35 l=39
xr_rep2 vrep vss vss sky130_fd_pr__res_high_po_0p35 l=39
xr_rep3 vrep vss vss sky130_fd_pr__res_high_po_0p35 l=39
xr_rep4 vrep vss vss sky130_fd_pr__res_high_po_0p35 l=39
xr_rep5 vrep vss vss sky130_fd_pr__res_high_po_0p35 l=39
xc_rep vrep vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* detector gate bias at 0.621 vref, so the set swing is a ratio of vref
xr_top vref vgd vss sky130_fd_pr__res_high_po_0p35 l=74.78
xr_bot vgd vss vss sky130_fd_pr__res_high_po_0p35 l=123.15

* bias, off with en (8 uA at tt -40 C)
xm_pb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xr_b pb nb vss sky130_fd_pr__res_high_po_0p35 l=49
xm_ben nb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* integrator
* split tails, four times the bias (18-44 uA over the corners), joined by 1.2 kOhm of degeneration.
* At twice the bias the swing took 280 ns to come back within 1 % of its level after a wake
* at ss -40 C, against the 300 ns of the relock budget; four times gives 229 ns.
xm_t1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm_t2 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xr_deg s1 s2 vss sky130_fd_pr__res_high_po_0p35 l=0.5
* 16/2 pair and 16/4 mirror for offset, at W/L 8 and 4. A mV at the input moves the settled
* swing by about 3.5 mV, since the detector gives only 0.28-0.30 V of error a volt of swing.
xm_i1 d1 vdet s1 s1 sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm_i2 out vrep s2 s2 sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm_l1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm_l2 out d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=33.16 ps=33.16

* hold switch and integrating capacitor
* vint stays below 0.6 V, so an nMOS alone passes it; L = 1 keeps leakage in hold at 125 C low
xm_hold out holdb vint vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
* 10 pF, referred to vdd like the tail's source; large against the 0.4 pF tail gate for wake-up
xc_int vint vdd sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* reset to a replica of the tail
* A 2/0.25 pMOS diode, 1/85 of the tail, carries the current that a 6 kOhm load draws at its
* drain, so the tail leaves reset at about 4-6 mA instead of its 11-13 mA with vint at vss, and
* the start-up swing stays near the settled one instead of reaching 2.6 V at ff -40 C. Where
* that current is too little to start the core (ss 125 C, code 31), the integrator lowers vint
* until it starts. The path draws current only in reset.
xm_rst vint rst vrr vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=2 ps=2
xm_rd vrr vrr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xm_rr vrr rst vrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xr_rr vrl vss vss sky130_fd_pr__res_high_po_0p35 l=6

* output switch
* vtail follows vint while en is high and is pulled to vdd in the core otherwise, so the held
* state survives standby; the tail gate's charge moves vint by about 50 mV on wake-up.
* No pMOS here: with vtail at vdd its leakage would charge vint by volts a millisecond at 125 C
xm_out vint en vtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends aac
