* vco_core: pMOS cross-coupled core
.subckt vco_core vdd tp tn vtail en
* tail
* about 5 mA settled and 11-13 mA at the reset state (vtail at vss); its gate charge sets the
* wake-up dip of the AAC, so the gate area is kept small
xm_tail vs vtail vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.25 nf=17 ad=49.3 as=49.3 pd=359.7 ps=359.7

* cross-coupled pair
* body on the common source against body effect; 180 um gives gm*Rp >= 4.5 at ss 125 C
xm_p tp tn vs vs sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=52.2 as=52.2 pd=380.9 ps=380.9
xm_n tn tp vs vs sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=52.2 as=52.2 pd=380.9 ps=380.9

* disable
xm_off vtail en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends vco_core
