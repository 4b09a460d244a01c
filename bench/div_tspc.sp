* div_tspc: one tspc_div2 clocked by a kit inverter, loaded by another tspc_div2
.param fclk=1.2e9

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vck ckin 0 pulse({vdd} 0 1n 100p 100p {0.5/fclk-100p} {1/fclk})
xick ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrst rstin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xirst rstin 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
xdut vdd_dut 0 clk rst_n q qb tspc_div2
xload vdd 0 q rst_n q2 q2b tspc_div2

.options method=trap
.control
tran 2p 120n
let vh = v(vdd)[0]/2
meas tran t_c1 when v(clk)=$&vh rise=last
let n1 = length(time) - 1
let n0 = n1 - 1
let tw = time[1,$&n1]
let win = (tw gt 20n) and (tw le 120n)
let s = v(clk) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_clk = mean(e and win)*length(win)
let s = v(q) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_q = mean(e and win)*length(win)
let s = v(qb) gt vh
let e = s[1,$&n1] and not s[0,$&n0]
let n_qb = mean(e and win)*length(win)
let ratio_q = n_clk/n_q
let ratio_qb = n_clk/n_qb
echo "n_clk = $&n_clk"
echo "ratio_q = $&ratio_q"
echo "ratio_qb = $&ratio_qb"
meas tran tq_r when v(q)=$&vh rise=1 from=20n
meas tran tq_f when v(q)=$&vh fall=1 from=$&tq_r
meas tran tq_r2 when v(q)=$&vh rise=2 from=20n
let q_duty_pct = 100*(tq_f - tq_r)/(tq_r2 - tq_r)
echo "q_duty_pct = $&q_duty_pct"
meas tran i_dut avg i(vdut) from=20n to=120n
let i_dut_ua = -i_dut*1e6
echo "i_dut_ua = $&i_dut_ua"
.endc
.end
