* restart: divider release on a ref_clk edge
.subckt restart vdd vss ref_clk run div_run

* run low clears div_run at once, and run high reaches div_run on the next rising ref_clk.
* The 4x output drives every divider reset without a buffer.
xff ref_clk run run vss vss vdd vdd div_run sky130_fd_sc_hd__dfrtp_4
.ends restart
