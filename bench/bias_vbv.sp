* bias_vbv: vbv against its load, operating point
xb vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
* pump diode and varactor divider as loads
xmd iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
rl vbv 0 210k
.op
.control
run
echo "vbv = $&v(vbv)"
echo "bvtap = $&v(xb.bvtap)"
echo "bvf = $&v(xb.bvf)"
echo "vref = $&v(vref)"
echo "vcm = $&v(vcm)"
echo "vgo = $&v(xb.vgo)"
.endc
.end
