* lockwin: lock window, flags a reference cycle whose UP or DN outlasts the reset pulse
.subckt lockwin vdd vss up dn ref fb late

* Both edges open a sampling point, because an early fb resets the detector before a
* ref-only sampler looks. Each point comes from a replica detector with both inputs on one
* edge, whose UP pulse ends where a locked cycle's would. Kit delay cells did not track the
* reset pulse (35 % slower at ss against 6 % for the cells), so the replica sets the time.
xrepr vdd vss ref ref vdd repr_up repr_upb repr_dn repr_dnb pfd
xrepf vdd vss fb fb vdd repf_up repf_upb repf_dn repf_dnb pfd

* Sampling clocks, low from the input's falling edge and rising where the replica's UP
* ends. The replica pulse itself (0.14-0.22 ns) is under the flip-flops' minimum clock pulse,
* so a latch armed by its rise holds the clock low across it and the AND opens on its fall.
xarmr repr_upb armrb vss vss vdd vdd armr sky130_fd_sc_hd__nand2_1
xdisr armr ref vss vss vdd vdd armrb sky130_fd_sc_hd__nand2_1
xclkr armr repr_upb vss vss vdd vdd refe sky130_fd_sc_hd__and2_1
xarmf repf_upb armfb vss vss vdd vdd armf sky130_fd_sc_hd__nand2_1
xdisf armf fb vss vss vdd vdd armfb sky130_fd_sc_hd__nand2_1
xclkf armf repf_upb vss vss vdd vdd fbe sky130_fd_sc_hd__and2_1

* A buf_1 puts the sampling edge 145-270 ps after a locked cycle's UP ends, so fb 200 ps
* off is caught at ss and 100 ps passes at tt and ss. With no buffer 100 ps was flagged at
* ss, and a dlygate4sd1_1 missed 200 ps there.
xbr refe vss vss vdd vdd refd sky130_fd_sc_hd__buf_1
xbf fbe vss vss vdd vdd fbd sky130_fd_sc_hd__buf_1

* UP and DN go straight to the flip-flops, since an OR ahead of them cost 170 ps of window
xsru refd up vss vss vdd vdd sru sky130_fd_sc_hd__dfxtp_1
xsrd refd dn vss vss vdd vdd srd sky130_fd_sc_hd__dfxtp_1
xsfu fbd up vss vss vdd vdd sfu sky130_fd_sc_hd__dfxtp_1
xsfd fbd dn vss vss vdd vdd sfd sky130_fd_sc_hd__dfxtp_1
xflag sru srd sfu sfd vss vss vdd vdd flag sky130_fd_sc_hd__or4_1

* The flag is held over two reference cycles, so a reader on ref / 2 sees every cycle.
xhold refd flag vss vss vdd vdd flagd sky130_fd_sc_hd__dfxtp_1
xlate flag flagd vss vss vdd vdd late sky130_fd_sc_hd__or2_1
.ends lockwin
