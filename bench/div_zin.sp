* div_zin: load that vco_buf puts on each tank node at 4 GHz
.param fin=4e9 amp=0.34

vdd vdd 0 {vdd}

* bias block, enabled from t = 0 so the operating point settles it; iref into the pump's diode
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
xbias vdd 0 bias_en iref vref_bias vbn vcm vbv vmid vwin_hi vwin_lo bias
xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* buffer driven straight from the sources, with its real loads
vsp tp 0 dc 0 ac 1 sin(0 {amp} {fin})
vsn tn 0 dc 0 ac 1 180 sin(0 {-amp} {fin})
xbuf vdd 0 tp tn vbn vcm c4p c4n vco_buf
cl4p c4p 0 50f
cl4n c4n 0 50f
* first divider's clock inputs
xd1 vdd 0 c4p c4n vbn 0 d1p d1n cml_div2

* known load for the extraction: 1 kOhm in parallel with 100 fF
vref rp 0 dc 0 ac 1 sin(0 {amp} {fin})
rref rp 0 1k
cref rp 0 100f

.options method=trap
.control
* small signal at the bias point
ac lin 1 4e9 4e9
let y = -i(vsp)
let w = 2*pi*4e9
let cin_ac_ff = imag(y)/w*1e15
let rp_ac_kohm = 1e-3/real(y)
let yr = -i(vref)
let ref_ac_c_ff = imag(yr)/w*1e15
let ref_ac_r_kohm = 1e-3/real(yr)
echo "cin_ac_ff = $&cin_ac_ff"
echo "rp_ac_kohm = $&rp_ac_kohm"
echo "ref_ac_c_ff = $&ref_ac_c_ff"
echo "ref_ac_r_kohm = $&ref_ac_r_kohm"

* large signal: fundamental of the node current over eight cycles after 4 ns
tran 0.25p 6n 4n
linearize v(tp) i(vsp) i(vref)
let w = 2*pi*4e9
let amp = (maximum(v(tp)) - minimum(v(tp)))/2
let s = sin(w*time)
let c = cos(w*time)
let g = 2*mean(-i(vsp)*s)/amp
let b = 2*mean(-i(vsp)*c)/amp
let cin_ff = b/w*1e15
let rp_kohm = 1e-3/g
let g = 2*mean(-i(vref)*s)/amp
let b = 2*mean(-i(vref)*c)/amp
let ref_c_ff = b/w*1e15
let ref_r_kohm = 1e-3/g
echo "node_vpk = $&amp"
echo "cin_ff = $&cin_ff"
echo "rp_kohm = $&rp_kohm"
echo "ref_c_ff = $&ref_c_ff"
echo "ref_r_kohm = $&ref_r_kohm"
.endc
.end
