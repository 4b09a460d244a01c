* bias: bandgap-referenced currents and voltages

.subckt bias vdd vss en iref vref vbn vcm vbv vmid vwin_hi vwin_lo

* output voltages
.param vref_v = 0.89
.param vcm_v = 1.26
* vbv sits near the top of the supply because the varactor's upper group needs it there. The tap
* reads 2-4 % low for want of pMOS headroom, and vbv follows it 13-24 mV lower.
.param vbv_v = 1.50
.param vmid_v = 0.85
.param vwin_hi_v = {vmid_v + 0.125}
.param vwin_lo_v = {vmid_v - 0.125}

* Tap lengths follow from R = V / Iunit with Iunit = vbg_core / (2 R1), where
* vbg_core = Itot * R1 is the core's zero-TC product, fitted at tt 27 C. Every
* ratioed resistor is res_high_po_1p41, the loop filter's R1 type, so Icp * R1
* and the taps ignore the sheet corner. lhead is the head resistance expressed
* as body length.
.param vbg_core = 1.263
.param lhead = 1.207
.param l_r1 = 266.9
.param l_r0 = 28.07
.param l_r2 = {0.12/vbg_core*(l_r1+lhead) - lhead}
.param l_ref = {2*vref_v/vbg_core*(l_r1+lhead) - lhead}
.param l_cm = {2*vcm_v/vbg_core*(l_r1+lhead) - lhead}
.param l_bv = {2*vbv_v/vbg_core*(l_r1+lhead) - lhead}
.param l_mid = {2*vmid_v/vbg_core*(l_r1+lhead) - lhead}
.param l_hi = {2*vwin_hi_v/vbg_core*(l_r1+lhead) - lhead}
.param l_lo = {2*vwin_lo_v/vbg_core*(l_r1+lhead) - lhead}

* enable buffer
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xeip eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xein eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* core mirror, 20 uA a branch (two 10 uA units of W/L = 10/2)
xpa xp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpb yp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* The amplifier senses 0.12 V above the Vbe nodes through R2, because its nMOS
* pair has no tail headroom at Vbe alone at 125 C. More than that puts the pair
* in triode at ss, -40 C, 1.71 V.
xr2a xp x vss sky130_fd_pr__res_high_po_1p41 l={l_r2}
xr2b yp y vss sky130_fd_pr__res_high_po_1p41 l={l_r2}

* Banba core: Vbe/R1 plus dVbe/R0, pnp ratio 1:8
xr1a x vss vss sky130_fd_pr__res_high_po_1p41 l={l_r1}
xr1b y vss vss sky130_fd_pr__res_high_po_1p41 l={l_r1}
xq1 vss vss x sky130_fd_pr__pnp_05v5_W3p40L3p40
xr0 y yq vss sky130_fd_pr__res_high_po_1p41 l={l_r0}
xq2a vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss yq sky130_fd_pr__pnp_05v5_W3p40L3p40

* Amplifier tails come from a resistor, not from the core. Fed from vgp, the
* tail grows with the core current until the pair collapses, and the core
* latches at 2.7x its current (found in a DC solution at -40 C).
xpnb nbr enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
xrnb nbr nb vss sky130_fd_pr__res_high_po_0p35 l=100
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xnboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* core amplifier, output on the mirror gates
* load at the core's current density, so the balanced output sits at vgp
* 20 uA and a large pair, because the pair's noise sets the output noise
* (3.3 kOhm of differential core resistance turns 40 nV into 13 pA)
xat ta nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xa1 ad yp ta vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xa2 vgp xp ta vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xal1 ad ad vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xal2 vgp ad vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* dominant pole of the core loop
xcgp vdd vgp sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* start-up: while the core current is under about 70 % of its final value,
* det stays below the nMOS threshold and xst pulls the mirror gates down. The
* check is on current, not on x, because the core also balances with the pnps
* off (x = y on the resistors alone) and at -40 C that state reaches x = 0.64 V.
xpdet det vgp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xrdet det vss vss sky130_fd_pr__res_high_po_0p35 l=210
xspu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=2.0 ps=2.0
xsdet st det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=2.16 ps=2.16
xst vgp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xstoff st enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* disable: mirror gates to vdd
* Long switches on vgo, since their leakage through xrgo offsets the output
* mirrors (L = 0.15 um cost 3 % of every output at ff, 125 C).
xoff vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xoffo vgo en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* The output mirrors hang on vgo, an RC copy of vgp (pole near 500 kHz), which
* keeps the amplifier's noise out of the outputs above the loop bandwidth.
xrgo vgp vgo vss sky130_fd_pr__res_high_po_0p35 l=50
* 45 um sides, because the vbv tap's eight gates add about 1 pF
xcgo vdd vgo sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* shorted while the start-up pulls, so vgo starts from vgp and not from vdd;
* st is buffered to full swing because the switch passes a 0.6 V level
xsb1p stb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsb1n stb st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xsb2p sts stb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xsb2n sts stb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xgosw vgp sts vgo vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16

* iref, 20 uA sourced into the pump's diode
xpiref iref vgo vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* vbn, one CML unit (nfet 1/0.5); 5.4 mirror units give 50 uA in a unit whose
* drain sits at 0.6 V, since the diode itself runs at Vds = Vgs = 1.1 V
xpvbn vbn vgo vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=2 ad=15.66 as=15.66 pd=109.16 ps=109.16
xnvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vref tap, 10 uA, then a follower like vbv's. The AAC's detector bias divider draws about
* 5.5 uA from vref, which pulled the bare tap from 1.0 V to 0.66 V and the swing under 0.68 V.
xpref reftap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrref reftap vss vss sky130_fd_pr__res_high_po_1p41 l={l_ref}
xcreft reftap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 80 uA tail, so the divider's 5.5 uA leaves about 1 % of offset
xrt tr nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xr1 rd reftap tr vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
xr2 vref vref tr vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrl1 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xrl2 vref rd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrefoff vref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* vcm tap, 10 uA; the cap holds it against the buffer's input resistors at 4 GHz
xpcm vcm vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrcm vcm vss vss sky130_fd_pr__res_high_po_1p41 l={l_cm}
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* vmid tap, 10 uA, and a unity-gain follower; the preset block takes vmid on a gate only
xpmid midtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrmid midtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_mid}
xcmidt midtap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmt tm nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm1 md midtap tm vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2 vmid vmid tm vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
xml1 md md vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xml2 vmid md vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmidoff vmid enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* window thresholds, 10 uA taps like vmid's; the comparators draw no current, so no follower
xphi vwin_hi vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrhi vwin_hi vss vss sky130_fd_pr__res_high_po_1p41 l={l_hi}
xchi vwin_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xplo vwin_lo vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrlo vwin_lo vss vss sky130_fd_pr__res_high_po_1p41 l={l_lo}
xclo vwin_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vbv tap, eight 10 uA units into eight resistors in parallel, low-pass, then a follower like
* vmid's. The tap alone charges the 20 pF low-pass during the one-shot, and one unit's 120 kOhm
* took 2.6 us where the 15 kOhm of eight takes 0.3 us.
xpbv0 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv1 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv2 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv3 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv4 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv5 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv6 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xpbv7 bvtap vgo vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrbv0 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv1 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv2 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv3 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv4 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv5 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv6 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xrbv7 bvtap vss vss sky130_fd_pr__res_high_po_1p41 l={l_bv}
xcbvt bvtap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 80 uA tail, so the varactor's 7 uA leaves little offset
xbt tb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xb1 bd bvf tb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
xb2 vbv vbv tb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41.16 ps=41.16
* lvt loads, because the l=2 pfet_01v8 diode needs 1.35 V at ss -40 C, which put xb1 in triode
* and held vbv 80 mV under its tap even at 1.23 V
xbl1 bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
xbl2 vbv bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16

* vbv low-pass, 443 kOhm and 20 pF (18 kHz with the tap), ahead of the follower because the
* varactor's group divider draws about 7 uA from vbv
xrbvf bvtap bvf vss sky130_fd_pr__res_high_po_0p35 l=443
xcbvf bvf vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbvo vbv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* A vctrl step pushes the varactor gates' charge onto vbv through their bias resistors and
* the tap bypass, and the follower took 12-19 ns to pull it back, with 6-11 % of the tuning
* step. 20 pF more holds vbv still for that charge.
xcbvd vbv vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xbvoff vbv enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* For about 6 us after en rises, pre shorts the low-pass resistor so that vbv
* settles with the tap instead of the 9 us RC. The delay is 1 MOhm and
* 8 pF on eni, reset through xdlyoff whenever en is low.
xrdly eni dly vss sky130_fd_pr__res_high_po_0p35 l=1000
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xdlyoff dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xdip dlyb dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xdin dlyb dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
* nand of eni and dlyb, then inverted
xnap preb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnbp preb dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnan preb eni nand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xnbn nand dlyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpip pre preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xpin pre preb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xpsw bvtap pre bvf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
* The nMOS alone is off in the top 0.2 V of the tap. 20 um keeps the pair well under the tap's
* 15 kOhm at ss, -40 C.
xpswp bvtap preb bvf vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16

.ends bias
