* coil: differential spiral, pi model
.subckt coil tp tn ct
* 1.1 nH differential; 2.51 ohm in all gives Q = 11 at 4 GHz
l_half_p tp mid_p 0.55n
r_half_p mid_p ct 1.257
l_half_n tn mid_n 0.55n
r_half_n mid_n ct 1.257

* winding to substrate, about 25 fF a side, as kit MIM
xc_pad_p tp ct sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc_pad_n tn ct sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends coil
