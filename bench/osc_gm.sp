* osc_gm: start-up margin, gm of the core at balance against the loaded tank's Rp
.param code=0 vctrl=0.85

* supply and the bias block; iref into the pump's diode
vsup vdd 0 dc {vdd}
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
xbias vdd 0 bias_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
vctl vctrl 0 dc {vctrl}

* band code and controls through kit inverters
vb0 b0_in 0 dc {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vb1 b1_in 0 dc {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vb2 b2_in 0 dc {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vb3 b3_in 0 dc {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vb4 b4_in 0 dc {vdd*(1-(floor(code/16)-2*floor(code/32)))}
xi_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
xi_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
xi_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
xi_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
xi_b4 b4_in 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2
ven en_in 0 dc 0
vlow low_in 0 dc {vdd}
xi_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xi_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__inv_2

* loaded tank without the core, driven by a differential test current
xcoil tp tn 0 coil
xvar tp tn vctrl vbv varactor
xbank tp tn b0 b1 b2 b3 b4 vdd 0 bank
xaac vdd 0 tp tn vref en low vtail_aac aac
xbuf vdd 0 tp tn vbn vcm clkp clkn vco_buf
c_clkp clkp 0 50f
c_clkn clkn 0 50f
xdiv vdd 0 clkp clkn vbn low d2p d2n cml_div2
c_d2p d2p 0 20f
c_d2n d2n 0 20f
itp 0 tp dc 0 ac 1
itn tn 0 dc 0 ac 1

* core at balance with the largest tail (tail gate at vss, the AAC's reset state)
vcp cp 0 dc 0
vcn cn 0 dc 0
vtl vtail 0 dc 0
xcore vdd cp cn vtail en vco_core

.control
op
let gm_op = @m.xcore.xm_p.msky130_fd_pr__pfet_01v8[gm]
let i_op = i(vcp) + i(vcn)
set gm_text = "$&gm_op"
set i_text = "$&i_op"
ac lin 801 3e9 5e9
let gm_ms = $gm_text * 1e3
let itail_ma = $i_text * 1e3
let zm = mag(v(tp) - v(tn))
let rp_ohm = vecmax(zm)
let gm_rp = gm_ms * 1e-3 * rp_ohm
echo "gm_ms = $&gm_ms"
echo "itail_ma = $&itail_ma"
echo "rp_ohm = $&rp_ohm"
echo "gm_rp = $&gm_rp"
.endc
.end
