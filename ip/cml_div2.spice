* cml_div2: CML master-slave divide-by-two
.subckt cml_div2 vdd vss ip in vbn rst op on wtail=20 lload=1.8
* wtail=20 lload=1.8 gives 1 mA a latch and 0.65 V of swing; wtail=10 lload=3.6 gives half the current and 0.55 V

* master latch, transparent while ip is high
xmc1 ms ip mt vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmc2 mh in mt vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmd1 mn on ms vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmd2 mp op ms vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmh1 mn mp mh vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmh2 mp mn mh vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xmt mt vbn vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf=2 ad={0.29*wtail} as={0.29*wtail} pd={2*(wtail+1.16)} ps={2*(wtail+1.16)}
xrmp vdd mp vss sky130_fd_pr__res_high_po_1p41 l={lload}
xrmn vdd mn vss sky130_fd_pr__res_high_po_1p41 l={lload}

* slave latch, transparent while in is high
xsc1 ss in st vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xsc2 sh ip st vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xsd1 on mp ss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsd2 op mn ss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16
xsh1 on op sh vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xsh2 op on sh vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=26.32 ps=26.32
xst st vbn vss vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf=2 ad={0.29*wtail} as={0.29*wtail} pd={2*(wtail+1.16)} ps={2*(wtail+1.16)}
xrsp vdd op vss sky130_fd_pr__res_high_po_1p41 l={lload}
xrsn vdd on vss sky130_fd_pr__res_high_po_1p41 l={lload}

* reset, pulls both true outputs far below the CML low level
xrm mp rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrs op rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends cml_div2
