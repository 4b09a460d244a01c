* two cells for the stress tests
.subckt pair vdd tp tn vtail
xm_tail vs vtail vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.25 nf=17
xm_p tp tn vs vs sky130_fd_pr__pfet_01v8 w=180 l=0.15
+ nf=18
xr_load tp tn vss sky130_fd_pr__res_high_po_0p35 l=19
xc_load tp tn sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
.ends pair
.subckt switch a b g vss
xm_sw a g b vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1
.ends switch
.subckt passive a b
xr_one a b b sky130_fd_pr__res_high_po_0p35 l=19
.ends passive
