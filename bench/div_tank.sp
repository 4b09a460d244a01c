* div_tank: the clock path on the transistor oscillator, code 13
.param vctrl=0.85 trun=120n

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

* oscillator as in the top with the AAC on
vctl vctrl 0 {vctrl}
xi_en enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
ven enin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
* hold low and band code 13, each from a kit inverter
vhold holdin 0 {vdd}
vb0 b0in 0 0
vb1 b1in 0 {vdd}
vb2 b2in 0 0
vb3 b3in 0 0
vb4 b4in 0 {vdd}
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
* The swapped inputs of xd1 and xc2c, q2b into xt3 and fb on its qb set the count that the
* dividers restart from, so the first fb edge comes one ref_clk period after the release edge.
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
* fb/2 divider and a PFD input as fb's load
xt4 vdd 0 fb div_run fb2 fb2b tspc_div2
cpfd fb 0 5f

* reference and run, each from a kit inverter with 100 ps input edges
vrefin refin 0 pulse({vdd} 0 4n 100p 100p 3.9n 8n)
xiref refin 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2
vrunin runin 0 pwl(0 {vdd} {trun} {vdd} {trun+100p} 0)
xirun runin 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
xrs vdd_rs 0 ref_clk run div_run restart
* clk_ctl divider as ref_clk's other load
xt5 vdd 0 ref_clk vdd clk_ctl clk_ctlb tspc_div2
* CML reset from div_run, as the top derives it
xirst div_run 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

.options method=trap
.control
tran 5p 170n
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* release and first fb edge
meas tran t_run when v(run)=$&vh rise=1
meas tran t_ref when v(ref_clk)=$&vh rise=1 from=$&t_run
meas tran t_release when v(div_run)=$&vh rise=1
meas tran t_fb1 when v(fb)=$&vh rise=1
meas tran t_fb2 when v(fb)=$&vh rise=2
meas tran t_fb4 when v(fb)=$&vh rise=4
let restart_delay_ps = (t_release - t_ref)*1e12
let release_to_fb_ps = (t_fb1 - t_release)*1e12
let ref_to_fb1_ps = (t_fb1 - t_ref)*1e12
let fb1_error_ps = ref_to_fb1_ps - 8000
echo "restart_delay_ps = $&restart_delay_ps"
echo "release_to_fb_ps = $&release_to_fb_ps"
echo "ref_to_fb1_ps = $&ref_to_fb1_ps"
echo "fb1_error_ps = $&fb1_error_ps"

* edge counts over two fb periods
let n1 = length(time) - 1
let n0 = n1 - 1
let tw = time[1,$&n1]
let win = (tw gt t_fb2) and (tw le t_fb4)
let s = (v(tp) - v(tn)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_in = mean(e and win)*length(win)
let s = (v(d1p) - v(d1n)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_d1 = mean(e and win)*length(win)
let s = (v(d2p) - v(d2n)) gt 0
let e = s[1,$&n1] and not s[0,$&n0]
let n_d2 = mean(e and win)*length(win)
let s = v(c1g) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_c1g = mean(e and win)*length(win)
let s = v(q1) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_q1 = mean(e and win)*length(win)
let s = v(q2) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_q2 = mean(e and win)*length(win)
let s = v(fb) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_fb = mean(e and win)*length(win)
let s = v(clk1g) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_clk1g = mean(e and win)*length(win)
let s = v(fb2) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_fb2 = mean(e and win)*length(win)
let s = v(ref_clk) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_ref = mean(e and win)*length(win)
let s = v(clk_ctl) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_clk_ctl = mean(e and win)*length(win)
let ratio_d1 = n_in/n_d1
let ratio_d2 = n_d1/n_d2
let ratio_c2c = n_d2/n_c1g
let ratio_t1 = n_c1g/n_q1
let ratio_t2 = n_q1/n_q2
let ratio_t3 = n_q2/n_fb
let ratio_total = n_in/n_fb
echo "n_in = $&n_in"
echo "n_fb = $&n_fb"
echo "ratio_d1 = $&ratio_d1"
echo "ratio_d2 = $&ratio_d2"
echo "ratio_c2c = $&ratio_c2c"
echo "ratio_t1 = $&ratio_t1"
echo "ratio_t2 = $&ratio_t2"
echo "ratio_t3 = $&ratio_t3"
echo "ratio_total = $&ratio_total"
echo "n_clk1g = $&n_clk1g"
echo "n_fb2 = $&n_fb2"
echo "n_ref = $&n_ref"
echo "n_clk_ctl = $&n_clk_ctl"


* tank swing seen by the buffer
let vtk = v(tp) - v(tn)

* first fb period after release in input cycles; a slip or an extra edge moves it by 0.5 or more
meas tran tin_a when vtk=0 rise=1 from=$&t_fb2
meas tran tin_b when vtk=0 rise=33 from=$&t_fb2
let fb_first_cycles = 32*(t_fb2 - t_fb1)/(tin_b - tin_a)
echo "fb_first_cycles = $&fb_first_cycles"
let fosc_ghz = 32e-9/(tin_b - tin_a)
echo "fosc_ghz = $&fosc_ghz"
let vd1 = v(d1p) - v(d1n)
let vd2 = v(d2p) - v(d2n)
meas tran vtk_max max vtk from=$&t_fb2 to=$&t_fb4
meas tran vtk_min min vtk from=$&t_fb2 to=$&t_fb4
let tank_vpk_diff = (vtk_max - vtk_min)/2
echo "tank_vpk_diff = $&tank_vpk_diff"

* clk1g duty and edges into 200 fF
meas tran tc_r1 when v(clk1g)=$&vh rise=2 from=$&t_fb2
meas tran tc_f1 when v(clk1g)=$&vh fall=1 from=$&tc_r1
meas tran tc_r2 when v(clk1g)=$&vh rise=3 from=$&t_fb2
let clk1g_duty_pct = 100*(tc_f1 - tc_r1)/(tc_r2 - tc_r1)
let clk1g_freq_ghz = 1e-9/(tc_r2 - tc_r1)
echo "clk1g_duty_pct = $&clk1g_duty_pct"
echo "clk1g_freq_ghz = $&clk1g_freq_ghz"
meas tran tg_r1 when v(c1g)=$&vh rise=2 from=$&t_fb2
meas tran tg_f1 when v(c1g)=$&vh fall=1 from=$&tg_r1
meas tran tg_r2 when v(c1g)=$&vh rise=3 from=$&t_fb2
let c1g_duty_pct = 100*(tg_f1 - tg_r1)/(tg_r2 - tg_r1)
echo "c1g_duty_pct = $&c1g_duty_pct"
meas tran tr_clk1g trig v(clk1g) val=$&vlo rise=2 td=$&t_fb2 targ v(clk1g) val=$&vhi rise=2 td=$&t_fb2
meas tran tf_clk1g trig v(clk1g) val=$&vhi fall=2 td=$&t_fb2 targ v(clk1g) val=$&vlo fall=2 td=$&t_fb2
let clk1g_rise_ps = tr_clk1g*1e12
let clk1g_fall_ps = tf_clk1g*1e12
echo "clk1g_rise_ps = $&clk1g_rise_ps"
echo "clk1g_fall_ps = $&clk1g_fall_ps"

* chain latency, traced back from the second fb edge one stage at a time
meas tran l_q2 when v(q2b)=$&vh rise=last to=$&t_fb2
meas tran l_q1 when v(q1)=$&vh rise=last to=$&l_q2
meas tran l_c1g when v(c1g)=$&vh rise=last to=$&l_q1
meas tran l_d2 when vd2=0 fall=last to=$&l_c1g
meas tran l_d1 when vd1=0 fall=last to=$&l_d2
meas tran l_in when vtk=0 rise=last to=$&l_d1
let latency_ps = (t_fb2 - l_in)*1e12
let lat_buf_d1_ps = (l_d1 - l_in)*1e12
let lat_d2_ps = (l_d2 - l_d1)*1e12
let lat_c2c_ps = (l_c1g - l_d2)*1e12
let lat_tspc_ps = (t_fb2 - l_c1g)*1e12
echo "latency_ps = $&latency_ps"
echo "lat_buf_d1_ps = $&lat_buf_d1_ps"
echo "lat_d2_ps = $&lat_d2_ps"
echo "lat_c2c_ps = $&lat_c2c_ps"
echo "lat_tspc_ps = $&lat_tspc_ps"

* block currents over two fb periods
meas tran i_buf avg i(vbuf) from=$&t_fb2 to=$&t_fb4
meas tran i_d1 avg i(vd1) from=$&t_fb2 to=$&t_fb4
meas tran i_d2 avg i(vd2) from=$&t_fb2 to=$&t_fb4
meas tran i_c2c avg i(vc2c) from=$&t_fb2 to=$&t_fb4
meas tran i_tspc avg i(vtspc) from=$&t_fb2 to=$&t_fb4
meas tran i_cb avg i(vcb) from=$&t_fb2 to=$&t_fb4
meas tran i_rs avg i(vrs) from=$&t_fb2 to=$&t_fb4
let i_buf_ma = -i_buf*1e3
let i_d1_ma = -i_d1*1e3
let i_d2_ma = -i_d2*1e3
let i_c2c_ma = -i_c2c*1e3
let i_tspc3_ma = -i_tspc*1e3
let i_clkbuf_ma = -i_cb*1e3
let i_restart_ua = -i_rs*1e6
echo "i_buf_ma = $&i_buf_ma"
echo "i_d1_ma = $&i_d1_ma"
echo "i_d2_ma = $&i_d2_ma"
echo "i_c2c_ma = $&i_c2c_ma"
echo "i_tspc3_ma = $&i_tspc3_ma"
echo "i_clkbuf_ma = $&i_clkbuf_ma"
echo "i_restart_ua = $&i_restart_ua"
meas tran v_vcm avg v(vcm) from=$&t_fb2 to=$&t_fb4
meas tran v_vbn avg v(vbn) from=$&t_fb2 to=$&t_fb4
echo "vcm_v = $&v_vcm"
echo "vbn_v = $&v_vbn"
.endc
.end
