* preset: transmission gate that holds vctrl at vmid while en is high
.subckt preset vdd vss vctrl vmid en

* gate drive
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.0 ps=2.0
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* pass devices, about 500 ohm at 0.85 V at ss; equal gate areas so the turn-off charges roughly cancel
xpassn vctrl en vmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpassp vctrl enb vmid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16
.ends preset
