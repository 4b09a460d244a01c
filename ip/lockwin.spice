* lockwin: lock window, flags a reference cycle whose UP or DN outlasts the reset pulse
.subckt lockwin vdd vss up dn ref fb late

* Both edges open a sampling point, because an early fb resets the detector before a
* ref-only sampler looks. Each point comes from a replica detector with both inputs on one
* edge, whose UP pulse ends where a locked cycle's would. Kit delay cells did not track the
* reset pulse (35 % slower at ss against 6 % for the cells), so the replica sets the time.
xrepr vdd vss ref ref vdd repr_up repr_upb repr_dn repr_dnb pfd
xrepf vdd vss fb fb vdd repf_up repf_upb repf_dn repf_dnb pfd

* The sampling clocks rise 140 ps after a locked cycle's UP ends at tt (110 at ff, 200 at
* ss). A clock only 80 ps after it still caught the pulse, because of the flip-flop's setup
* time, and a cycle 200 ps off must still be caught.
xir repr_up vss vss vdd vdd refe sky130_fd_sc_hd__inv_1
xbr refe vss vss vdd vdd refd sky130_fd_sc_hd__dlygate4sd2_1
xif repf_up vss vss vdd vdd fbe sky130_fd_sc_hd__inv_1
xbf fbe vss vss vdd vdd fbd sky130_fd_sc_hd__dlygate4sd2_1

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
