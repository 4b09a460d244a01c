* preset: buffer and transmission gate that hold vctrl at vmid while en is high
.subckt preset vdd vss vctrl vmid en

* gate drive
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* pass devices, 320 ohm at vmid at ss, -40 C, 1.71 V
* The nMOS is lvt because a standard one, with its source at vmid and the body effect, sits at
* threshold there (the pair read 2.1 kOhm). The window keeps vctrl 0.35 V from both rails, so the
* lvt device still leaks no more than a standard one when off.
xpassn vctrl en vset vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16
* wider than the nMOS to offset its larger turn-off charge and its drain leakage at 125 C
xpassp vctrl enb vset vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=65.16 ps=65.16

* buffer bias, about 20 uA from the supply while en is high (50 kOhm)
xbsw btop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xrb btop nbias vss sky130_fd_pr__res_high_po_0p35 l=50
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.16 ps=8.16
xboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0

* The buffer senses vctrl itself, so the pass gate's drop while C1 charges sits inside the loop.
* Only the pair's gate is on vctrl, which adds no leakage and about 0.1 pF.
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
* lvt pair for tail headroom at vmid at ss, -40 C. At 12 um^2 the charge M2's gate returns at
* turn-off about cancels the pass gate's injection, and mismatch samples gave 2.5 mV rms offset.
xm1 o1 vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 d2 vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm4 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* output stage, 160 uA standing
* M5 has eight times the load's W/L at eight times its current, so the pair balances at vmid.
* o1 starts from vdd, so until it reaches M5's threshold the sink alone pulls vctrl towards
* ground from either window end. vctrl is back within 10 mV of vmid by 92 ns at worst, well before
* the band count starts.
xm5 vset o1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=129.16 ps=129.16
xm6 vset nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=65.16 ps=65.16
xo1off o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0

* vset held at vmid while en is low, so the off pass gate sees vmid as before and the buffer
* starts from vmid
xholdn vset enb vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xholdp vset en vmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0

* Miller compensation, 1 pF and about 3 kOhm
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrz cz vset vss sky130_fd_pr__res_high_po_0p35 l=2
.ends preset
