* varactor: AC-coupled pfet_01v8 accumulation varactors in three offset groups
.subckt varactor tp tn vctrl vbv
* A vctrl step moves every gate by about a quarter of itself through the varactor, and the
* tuning lags until the gates return to their bias. The gate resistors are sized for about
* 4 ns. With the 20 kOhm source and drain resistors below they cost some 5 % of tail current.

* group c: gates at vbv, wells on vctrl; raising vctrl lowers C and raises f. Its transition
* lies above group b's so that Kvco holds up at the top of the window at 125 C, where the C-V
* curve sits 0.25 V lower than at -40 C.
xc_cp tp gcp sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xc_cn tn gcn sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xr_cp gcp vbv vbv sky130_fd_pr__res_high_po_0p35 l=5.05
xr_cn gcn vbv vbv sky130_fd_pr__res_high_po_0p35 l=5.05
xm_cp vsd gcp vsd vctrl sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=78.12 ps=78.12
xm_cn vsd gcn vsd vctrl sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=78.12 ps=78.12

* group b: gates at 0.82 vbv
xc_bp tp gbp sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xc_bn tn gbn sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8
xr_bp gbp vbb vbv sky130_fd_pr__res_high_po_0p35 l=5.05
xr_bn gbn vbb vbv sky130_fd_pr__res_high_po_0p35 l=5.05
xm_bp vsd gbp vsd vctrl sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=78.12 ps=78.12
xm_bn vsd gbn vsd vctrl sky130_fd_pr__pfet_01v8 w=35 l=0.5 nf=7 ad=10.15 as=10.15 pd=78.12 ps=78.12

* group a: gates at 0.48 vbv, wider than the others for the bottom of the window when cold
xc_ap tp gap sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
xc_an tn gan sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
xr_ap gap vba vbv sky130_fd_pr__res_high_po_0p35 l=3.54
xr_an gan vba vbv sky130_fd_pr__res_high_po_0p35 l=3.54
xm_ap vsd gap vsd vctrl sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=111.6 ps=111.6
xm_an vsd gan vsd vctrl sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=111.6 ps=111.6

* divider to the tank's DC level (0 V through the coil), split so the swing cancels at vba;
* about 7 uA from vbv
xr_top vbv vbb vbv sky130_fd_pr__res_high_po_0p35 l=36.84
xr_mid vbb vba vbv sky130_fd_pr__res_high_po_0p35 l=70.95
xr_dp vba tp vbv sky130_fd_pr__res_high_po_0p35 l=199.9
xr_dn vba tn vbv sky130_fd_pr__res_high_po_0p35 l=199.9

* Divider taps bypassed to vbv, 10 pF each in plates of 30 um or less. Unbypassed, the gate
* charge of groups a and b returned through the divider in 50-120 ns. Now it lands on vbv,
* which the bias block's follower pulls back in about 20 ns, and a few percent of it leaks
* back through the divider over some 0.5 us.
xc_bb0 vbb vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_bb1 vbb vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_bb2 vbb vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_bb3 vbb vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_bb4 vbb vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_bb5 vbb vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_ba0 vba vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_ba1 vba vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_ba2 vba vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_ba3 vba vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_ba4 vba vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc_ba5 vba vbv sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* Source and drain at the tank's DC level, below the well, so the channel never inverts. A
* vctrl step lifts them through their junctions, and through 200 kOhm they returned in about
* 30 ns with a tenth of the gain; 20 kOhm returns them in about 4 ns for 0.5 % of Rp.
xr_sp vsd tp vbv sky130_fd_pr__res_high_po_0p35 l=19
xr_sn vsd tn vbv sky130_fd_pr__res_high_po_0p35 l=19
.ends varactor
