* pfd: tri-state phase-frequency detector with delayed reset
.subckt pfd vdd vss ref fb en up upb dn dnb

* input buffers, identical for ref and fb
xinr vdd vss ref refk pfd_in
xinf vdd vss fb fbk pfd_in

* state flip-flops
xffu refk vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd fbk vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset when both are high, held while en is low
xenb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xrst qu qd enb vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1

* The outputs are cut by a fast copy of the reset condition, not by the flip-flops:
* their reset-to-Q time is 215 ps at ss, and rstb itself falls slowly under its load.
* The MOS load in its delay sets the pulse between 100 ps (ff) and 250 ps (ss).
xcutn1 cutb qu cm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcutn2 cm qd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcutp1 cutb qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xcutp2 cutb qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd1n d1 cutb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xd1p d1 cutb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xload1 vss d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd2n cut d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xd2p cut d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16

* output drivers, identical for both sides; rstb holds them low until both flip-flops clear
xou qu cut rstb vdd vss up upb pfd_out
xod qd cut rstb vdd vss dn dnb pfd_out
.ends pfd

* gated driver: qb is split by an inverter and an always-on transmission gate of half
* its width, which match in delay, and both halves get the same driver
.subckt pfd_out q cut hold vdd vss out outb
xna1 qb q m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.16 ps=6.16
xna2 m1 cut m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.16 ps=6.16
xna3 m2 hold vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.16 ps=6.16
xpa1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xpa2 qb cut vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
xpa3 qb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52

* split
xnb t qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.68 ps=3.68
xpb t qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=6.2 ps=6.2
xnt qb vdd c vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.42 ps=2.42
xpt qb vss c vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.68 ps=3.68

* drivers into the switch gates
xno out c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpo out c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
xnob outb t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpob outb t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends pfd_out

* Input buffer. The flip-flop's clock inverter alone takes a slow edge much later than a
* fast one, so the offset followed the shape of the reference edge. The wide nMOS puts the
* first stage's trip point low, which cancels most of that delay, and the small second stage
* gives the flip-flop the same edge whatever came in.
.subckt pfd_in vdd vss in out
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
.ends pfd_in
