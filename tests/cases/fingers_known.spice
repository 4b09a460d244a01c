* one switch in five fingers, extracted by Magic
.subckt sw a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X1 tp a sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5
+ ps=3 w=2 l=0.15
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=19
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.2 ps=8 w=2 l=0.15
X6 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
Cw0 a b 1.5e-15
Cw1 a g 2.5e-16
Rsubstrate untied_substrate 0 1m
.ends sw
