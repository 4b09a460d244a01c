* cp: current-steering charge pump with replica matching loop
.subckt cp vdd vss up upb dn dnb iref en vcp

* reference mirror, 20 uA in, 200 uA out
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 1 pF on iref. iref, which the DN drains and the dump follower's tails couple to, rippled
* by 20 mV at every pulse, and through the UP master's fixed sink and the replica DN that
* reached vbp and cut the UP current while vcp swung with the pulse (pump_duty, UP 2 ns at
* ff -40 C).
xciref iref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ten unit devices each: mult= scales only the mismatch term in these kit models
xdn0 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn1 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn2 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn3 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn4 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn5 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn6 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn7 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn8 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xdn9 xd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xup0 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup1 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup2 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup3 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup4 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup5 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup6 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup7 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup8 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xup9 xu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16

* steering switches; the PMOS wells sit on xu, because with the wells on vdd the body
* effect leaves the UP source too little headroom at vcp = 1.35 V and 1.71 V
xsdo vcp dn xd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsdd dump dnb xd vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsuo vcp upb xu xu sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16
xsud dump up xu xu sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=21.16 ps=21.16

* UP master: a fixed 20 uA sink plus the matching amplifier's output current
xmas vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xfix vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* replica branch at 1/10 of the pump, switches held on while enabled
xrup xur vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrsu vrep enb xur xur sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrsd vrep en xdr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* While disabled, vrep is held at vcp and cut from the replica mirrors. Left floating it
* settles wherever the off devices leak it (1.66 V at ss, 0.43 V at tt), and after en
* rises the matching amplifier then starves or floods the UP source until the replica
* DN current has slewed vrep back to vcp.
xeqn vrep enb vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xeqp vrep en vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrdn xdr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 0.1 pF on vrep. The replica moves only through a replica UP/DN imbalance, which the
* UP mirror copies ten times into the pump, so at UP duty D the matching loop puts about
* -10*D*C_rep on vcp. With 4 pF here the period currents swung 11-36 % peak to peak under
* UP duty at ss -40 C (pump_duty); 0.1 pF keeps that under 1 pF at D = 1, below vcp's own
* 1.4 pF. The matching loop then overshoots a 0.1 V step by about 58 mV at ff 125 C.
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* The matching amplifier sees vcp through a 110 ns low-pass. The replica can only move
* with a replica UP/DN imbalance, which the UP mirror copies ten times into the pump, so
* tracking the pulse ripple and the proportional swing of vcp was positive feedback. At ss
* it held the loop in a 200 ns limit cycle, with vbp shutting the UP source off.
* The low-pass hangs on its own small follower of vcp. Straight on vcp its 2 pF took back
* about a fifth of each period's charge through 8 periods after a phase step, so the pump
* gave 130-140 uA of gain in lock at ss 125 C against 165 uA steady. The dump node can't
* feed it, because it sags 0.15 V under vcp at ss -40 C with UP held on.
xsense vdd vss vcp vsense vsense iref pb en cp_ota
* 55 kOhm at tt
xrflt vsense vflt vss sky130_fd_pr__res_high_po_0p35 l=54
* 2 pF
xcflt vflt vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* matching amplifier drives vrep to vflt; three OTAs in parallel so vrep stays close
* to vcp where the UP source runs short of headroom (1.35 V at 1.71 V)
xmatch1 vdd vss vrep vflt vbp iref pb en cp_ota
xmatch2 vdd vss vrep vflt vbp iref pb en cp_ota
xmatch3 vdd vss vrep vflt vbp iref pb en cp_ota

* Dump node follower. It also takes the UP/DN difference that the dump receives,
* I*(D_dn - D_up), up to 175 uA at 7 ns of 8. Three wide OTAs carry that; with small
* ones the dump ran to a rail and xu or xd shared its charge with vcp at every pulse. At
* 7 ns of UP at ss -40 C the dump still sits 0.24-0.3 V under vcp.
xfollow1 vdd vss vcp dump dump iref pb en cp_ota_wide
xfollow2 vdd vss vcp dump dump iref pb en cp_ota_wide
xfollow3 vdd vss vcp dump dump iref pb en cp_ota_wide
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* PMOS tail bias
xpbn pb iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xpbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16

* disable: every mirror off, so both currents stop
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xoffn iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xoffb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends cp

* complementary-input OTA, 0.35-1.35 V common mode, output current sums both pairs;
* wide mirror loads keep the input pairs saturated at the ends of the range at ss
.subckt cp_ota vdd vss inp inn out nb pb en
xnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
xn1 an inp tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn2 out inn tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xnl1 an an vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnl2 out an vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16

xpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp1 ap inp tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp2 out inn tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpl1 ap ap sl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xpl2 out ap sl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* With the tails off and both inputs low, the pMOS pair still conducts backwards from
* out to ap, so the disabled pull-up on the UP master would be dragged 0.27 V below vdd.
* The load is opened while disabled to stop that.
xpls sl en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends cp_ota

* the same OTA with eight times the tail current and four times the pairs, for the dump follower
.subckt cp_ota_wide vdd vss inp inn out nb pb en
xnt tn nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn1 an inp tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xn2 out inn tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnl1 an an vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16
xnl2 out an vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16
xpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=65.16 ps=65.16
xp1 ap inp tp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=65.16 ps=65.16
xp2 out inn tp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=65.16 ps=65.16
xpl1 ap ap sl vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpl2 out ap sl vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpls sl en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=33.16 ps=33.16
.ends cp_ota_wide
