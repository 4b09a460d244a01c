* clk_buf: tapered inverter chain for the 1 GHz spine
.subckt clk_buf vdd vss in out

* taper of 4 a stage, last stage sized for 100 ps edges into 200 fF at ss
xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=4.16 ps=4.16
xp1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=52.64 ps=52.64
xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=105.28 ps=105.28
.ends clk_buf
