* r1_tank: VCO buffer and CML dividers on the transistor oscillator, swing held by the AAC
.param code=0 vctrl=1.35 trun=1.2u tstep=4p
.param tstop={trun+50n}

* supplies, one a block for its current
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vd1 vdd_d1 0 {vdd}
vd2 vdd_d2 0 {vdd}
vc2c vdd_c2c 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vcb vdd_cb 0 {vdd}
vrs vdd_rs 0 {vdd}

* bias block, enabled from t = 0 so the operating point settles it; iref into the pump's diode
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
xbias vdd 0 bias_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* oscillator as in the top
vctl vctrl 0 {vctrl}
xi_en enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
ven enin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* hold low and the band code, each from a kit inverter
vhold holdin 0 {vdd}
vb0 b0in 0 dc {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vb1 b1in 0 dc {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vb2 b2in 0 dc {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vb3 b3in 0 dc {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vb4 b4in 0 dc {vdd*(1-(floor(code/16)-2*floor(code/32)))}
xi_hold holdin 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2
xi_b0 b0in 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
xi_b1 b1in 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
xi_b2 b2in 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
xi_b3 b3in 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
xi_b4 b4in 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2
xcoil tp tn 0 coil
xcore vdd tp tn vtail en vco_core
xvar tp tn vctrl vbv varactor
xbank tp tn b0 b1 b2 b3 b4 vdd 0 bank
xaac vdd 0 tp tn vref en hold vtail aac
ikick 0 tp pwl(0 0 2.2n 0 2.25n 100u 2.5n 100u 2.55n 0)

* clock path
xbuf vdd_buf 0 tp tn vbn vcm c4p c4n vco_buf
cl4p c4p 0 50f
cl4n c4n 0 50f
xd1 vdd_d1 0 c4n c4p vbn rst d1p d1n cml_div2
xd2 vdd_d2 0 d1p d1n vbn rst d2p d2n cml_div2 wtail=10 lload=3.6
xc2c vdd_c2c 0 d2n d2p c1g cml2cmos
xcb vdd_cb 0 c1g clk1g clk_buf
cspine clk1g 0 200f
xt1 vdd_tspc 0 c1g div_run q1 q1b tspc_div2
xt2 vdd_tspc 0 q1 div_run q2 q2b tspc_div2
xt3 vdd_tspc 0 q2b div_run fbb fb tspc_div2
xt4 vdd 0 fb div_run fb2 fb2b tspc_div2
cpfd fb 0 5f

* reference and run, each from a kit inverter with 100 ps input edges
* The dividers stay in reset until trun. The AAC starts at its largest tail and needs about
* 1 us to settle at ss 125 C, 0.5 us being 90 mV short there.
vrefin refin 0 pulse({vdd} 0 4n 100p 100p 3.9n 8n)
xiref refin 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2
vrunin runin 0 pwl(0 {vdd} {trun} {vdd} {trun+100p} 0)
xirun runin 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
xrs vdd_rs 0 ref_clk run div_run restart
xt5 vdd 0 ref_clk vdd clk_ctl clk_ctlb tspc_div2
xirst div_run 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

* run time as a node for the measurements
vp_trun p_trun 0 dc {trun}

.options method=trap
.save v(p_trun) v(vdd) v(tp) v(tn) v(c4p) v(c4n) v(d1p) v(d1n) v(d2p) v(d2n) v(c1g) v(clk1g)
+ v(q1) v(q2) v(fb) v(fb2) v(run) v(div_run) v(vref) v(vcm) v(vbn) v(xaac.vint)
+ i(vbuf) i(vd1) i(vd2)
.tran {tstep} {tstop} 0 {tstep}

.control
run
let vh = v(vdd)[0]/2
let tr = v(p_trun)[0]

* fb edges after release
meas tran t_fb1 when v(fb)=$&vh rise=1 from=$&tr
meas tran t_fb2 when v(fb)=$&vh rise=2 from=$&tr
meas tran t_fb4 when v(fb)=$&vh rise=4 from=$&tr

* edge counts over two fb periods
let n1 = length(time) - 1
let n0 = n1 - 1
let tw = time[1,$&n1]
let win = (tw gt t_fb2) and (tw le t_fb4)
let s = (v(tp) - v(tn)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_in = mean(e and win)*length(win)
let s = (v(c4p) - v(c4n)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_buf = mean(e and win)*length(win)
let s = (v(d1p) - v(d1n)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_d1 = mean(e and win)*length(win)
let s = (v(d2p) - v(d2n)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_d2 = mean(e and win)*length(win)
let s = v(c1g) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_c1g = mean(e and win)*length(win)
let s = v(fb) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_fb = mean(e and win)*length(win)
let ratio_buf = n_in/n_buf
let ratio_d1 = n_in/n_d1
let ratio_d2 = n_d1/n_d2
let ratio_cmos = n_d2/n_fb
let ratio_total = n_in/n_fb
echo "n_in = $&n_in"
echo "n_fb = $&n_fb"
echo "ratio_buf = $&ratio_buf"
echo "ratio_d1 = $&ratio_d1"
echo "ratio_d2 = $&ratio_d2"
echo "ratio_cmos = $&ratio_cmos"
echo "ratio_total = $&ratio_total"

* oscillation frequency over 32 tank cycles
let vtk = v(tp) - v(tn)
meas tran tin_a when vtk=0 rise=1 from=$&t_fb2
meas tran tin_b when vtk=0 rise=33 from=$&t_fb2
let fosc_ghz = 32e-9/(tin_b - tin_a)
echo "fosc_ghz = $&fosc_ghz"

* swings over the count window
let vbd = v(c4p) - v(c4n)
let vd1 = v(d1p) - v(d1n)
meas tran vtk_max max vtk from=$&t_fb2 to=$&t_fb4
meas tran vtk_min min vtk from=$&t_fb2 to=$&t_fb4
meas tran vbd_max max vbd from=$&t_fb2 to=$&t_fb4
meas tran vbd_min min vbd from=$&t_fb2 to=$&t_fb4
meas tran vd1_max max vd1 from=$&t_fb2 to=$&t_fb4
meas tran vd1_min min vd1 from=$&t_fb2 to=$&t_fb4
let tank_vpk_diff = (vtk_max - vtk_min)/2
let buf_vpk_diff = (vbd_max - vbd_min)/2
let d1_vpk_diff = (vd1_max - vd1_min)/2
echo "tank_vpk_diff = $&tank_vpk_diff"
echo "buf_vpk_diff = $&buf_vpk_diff"
echo "d1_vpk_diff = $&d1_vpk_diff"

* settling of the amplitude loop: swing and vint 100 ns before release against the window
let ta = tr - 110n
let tb = tr - 100n
meas tran vtk_max0 max vtk from=$&ta to=$&tb
meas tran vtk_min0 min vtk from=$&ta to=$&tb
let tank_drift_mv = 1e3*((vtk_max - vtk_min)/2 - (vtk_max0 - vtk_min0)/2)
meas tran vint_early find v(xaac.vint) at=$&tb
meas tran vint_v avg v(xaac.vint) from=$&t_fb2 to=$&t_fb4
let vint_drift_mv = 1e3*(vint_v - vint_early)
echo "tank_drift_mv = $&tank_drift_mv"
echo "vint_v = $&vint_v"
echo "vint_drift_mv = $&vint_drift_mv"

* bias levels and block currents over the window
meas tran vref_v avg v(vref) from=$&t_fb2 to=$&t_fb4
meas tran vcm_v avg v(vcm) from=$&t_fb2 to=$&t_fb4
meas tran i_buf avg i(vbuf) from=$&t_fb2 to=$&t_fb4
meas tran i_d1 avg i(vd1) from=$&t_fb2 to=$&t_fb4
meas tran i_d2 avg i(vd2) from=$&t_fb2 to=$&t_fb4
let i_buf_ma = -i_buf*1e3
let i_d1_ma = -i_d1*1e3
let i_d2_ma = -i_d2*1e3
echo "vref_v = $&vref_v"
echo "vcm_v = $&vcm_v"
echo "i_buf_ma = $&i_buf_ma"
echo "i_d1_ma = $&i_d1_ma"
echo "i_d2_ma = $&i_d2_ma"
.endc
.end
