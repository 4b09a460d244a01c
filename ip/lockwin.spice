* lockwin: lock window, flags a reference cycle whose UP or DN outlasts the reset pulse
.subckt lockwin vdd vss up dn ref fb late

* Both edges open a sampling point, because an early fb resets the detector before a
* ref-only sampler looks. The delay cells put it about t_r + 100 ps behind the detector's
* own flip-flops at every corner, since they slow down with the reset pulse.
xdr1 ref vss vss vdd vdd refm sky130_fd_sc_hd__dlygate4sd3_1
xdr2 refm vss vss vdd vdd refn sky130_fd_sc_hd__dlymetal6s6s_1
xdr3 refn vss vss vdd vdd refd sky130_fd_sc_hd__dlygate4sd1_1
xdf1 fb vss vss vdd vdd fbm sky130_fd_sc_hd__dlygate4sd3_1
xdf2 fbm vss vss vdd vdd fbn sky130_fd_sc_hd__dlymetal6s6s_1
xdf3 fbn vss vss vdd vdd fbd sky130_fd_sc_hd__dlygate4sd1_1

* UP and DN go straight to the flip-flops; an OR ahead of them cost 170 ps of window
xsru refd up vss vss vdd vdd sru sky130_fd_sc_hd__dfxtp_1
xsrd refd dn vss vss vdd vdd srd sky130_fd_sc_hd__dfxtp_1
xsfu fbd up vss vss vdd vdd sfu sky130_fd_sc_hd__dfxtp_1
xsfd fbd dn vss vss vdd vdd sfd sky130_fd_sc_hd__dfxtp_1
xflag sru srd sfu sfd vss vss vdd vdd flag sky130_fd_sc_hd__or4_1

* The flag is held over two reference cycles, so a reader on ref / 2 sees every cycle.
xhold refd flag vss vss vdd vdd flagd sky130_fd_sc_hd__dfxtp_1
xlate flag flagd vss vss vdd vdd late sky130_fd_sc_hd__or2_1
.ends lockwin
