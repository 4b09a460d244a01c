* preset: transmission gate that holds vctrl at vmid while en is high
.subckt preset vdd vss vctrl vmid en

* gate drive
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* pass devices, 320 ohm at vmid at ss, -40 C, 1.71 V
* The nMOS is lvt because a standard one, with its source at vmid and the body effect, sits at
* threshold there (the pair read 2.1 kOhm). The window keeps vctrl 0.35 V from both rails, so the
* lvt device still leaks no more than a standard one when off.
xpassn vctrl en vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16
* wider than the nMOS to offset its larger turn-off charge and its drain leakage at 125 C
xpassp vctrl enb vmid vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=65.16 ps=65.16
.ends preset
