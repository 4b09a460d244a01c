* vco_buf: AC-coupled nMOS CML buffer on the tank
.subckt vco_buf vdd vss tp tn vbn vcm op on

* input coupling, 10x10 um MIM (about 200 fF) against about 35 fF of gate, 85 % of the swing reaches the gates
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* gate bias to vcm, about 40 kOhm, far above the 300 Ohm coupling reactance
xrbp gp vcm vss sky130_fd_pr__res_high_po_0p35 l=40
xrbn gn vcm vss sky130_fd_pr__res_high_po_0p35 l=40

* input pair, wide for a low Vgs that leaves the tail 0.35 V of drain
xm1 on gp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=52.64 ps=52.64
xm2 op gn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=52.64 ps=52.64

* tail, 60 bias units for 3 mA
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=126.96 ps=126.96

* loads, about 200 Ohm for 0.6 V of single-ended swing
xrlp vdd op vss sky130_fd_pr__res_high_po_5p73 l=2.2
xrln vdd on vss sky130_fd_pr__res_high_po_5p73 l=2.2
.ends vco_buf
