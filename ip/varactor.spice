* varactor: AC-coupled pfet_01v8 accumulation varactors in two offset groups
.subckt varactor tp tn vctrl vbv
* group b: gates at vbv, wells on vctrl; raising vctrl lowers C and raises f
xc_bp tp gbp sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xc_bn tn gbn sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xr_bp gbp vbv vbv sky130_fd_pr__res_high_po_0p35 l=19
xr_bn gbn vbv vbv sky130_fd_pr__res_high_po_0p35 l=19
xm_bp vsd gbp vsd vctrl sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=133.9 ps=133.9
xm_bn vsd gbn vsd vctrl sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=133.9 ps=133.9

* group a: gates at 0.58 vbv, which moves its transition 0.5 V lower and flattens Kvco
xc_ap tp gap sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xc_an tn gan sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xr_ap gap vba vbv sky130_fd_pr__res_high_po_0p35 l=19
xr_an gan vba vbv sky130_fd_pr__res_high_po_0p35 l=19
xm_ap vsd gap vsd vctrl sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=133.9 ps=133.9
xm_an vsd gan vsd vctrl sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=133.9 ps=133.9

* divider to the tank's DC level (0 V through the coil), split so the swing cancels at vba
xr_top vbv vba vbv sky130_fd_pr__res_high_po_0p35 l=70.8
xr_dp vba tp vbv sky130_fd_pr__res_high_po_0p35 l=199.9
xr_dn vba tn vbv sky130_fd_pr__res_high_po_0p35 l=199.9

* source and drain at the tank's DC level, below the well, so the channel never inverts
xr_sp vsd tp vbv sky130_fd_pr__res_high_po_0p35 l=199.9
xr_sn vsd tn vbv sky130_fd_pr__res_high_po_0p35 l=199.9
.ends varactor
