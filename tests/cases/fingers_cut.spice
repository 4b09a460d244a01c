* a netlist cut short
.subckt sw a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.2 ps=8 w=2 l=0.15
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1.2 ps=8 w=2 l=0.15
X2 a g b sky130_fd_pr__nfet_01v8 ad=0.5
