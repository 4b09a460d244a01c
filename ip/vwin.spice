* vwin: clocked window comparator, vctrl against vmid +- 0.125 V from the bias block
.subckt vwin vdd vss vctrl clk en vhi vlo high low

* The comparators clock only while the logic checks the window, because every evaluation
* kicks a few fC back into vctrl.
xgate clk en vss vss vdd vdd clkg sky130_fd_sc_hd__and2_1

* high: vctrl above vhi; low: vlo above vctrl
xhigh vdd vss vctrl vhi clkg high vwin_cmp
xlow vdd vss vlo vctrl clkg low vwin_cmp
.ends vwin

* StrongARM latch with a NAND set-reset latch; out is high when inp was above inn at the
* last rising clock edge
.subckt vwin_cmp vdd vss inp inn clk out

* tail and input pair; lvt inputs keep headroom at 0.725 V at ff, -40 C
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16

* cross-coupled latch
xln1 outp outn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xln2 outn outp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xlp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
xlp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16

* precharge while clk is low
xr1 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xr2 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xr3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16
xr4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16

* hold between evaluations; outp falls when inp wins
xsr1 outp outb vss vss vdd vdd out sky130_fd_sc_hd__nand2_1
xsr2 outn out vss vss vdd vdd outb sky130_fd_sc_hd__nand2_1
.ends vwin_cmp
