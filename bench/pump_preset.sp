* pump_preset: on-resistance, off leakage, charge injection and settling of the vctrl preset

* supply, vmid from the bench, en through a kit inverter
vdd vdd 0 {vdd}
vmid vmid 0 0.85
venin enin 0 pulse({vdd} 0 10n 100p 100p 2.99u 10u)
xien enin 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* filter and varactor estimate on vctrl; the pump side is left open
xp vdd 0 vctrl vmid en preset
xf vcp vctrl 0 lpf
cvar vctrl 0 0.5p
.ic v(vctrl)=0.35 v(vcp)=0.35 v(xf.zr)=0.35

* static copies: 20 uA drawn from and pushed into vctrl with en high, leakage with en low at
* both window ends
xpsrc vdd 0 vsrc vmid vdd preset
isrc vsrc 0 20u
xpsnk vdd 0 vsnk vmid vdd preset
isnk 0 vsnk 20u
xplo vdd 0 vlo vmid 0 preset
vlo vlo 0 0.35
xphi vdd 0 vhi vmid 0 preset
vhi vhi 0 1.35

.control
op
let ron = (v(xpsrc.vset) - v(vsrc))/20u
let error_src = 1000*(v(vsrc) - 0.85)
let error_snk = 1000*(v(vsnk) - 0.85)
let leak_lo = 1e12*i(vlo)
let leak_hi = 1e12*i(vhi)
echo "ron_ohm = $&ron"
echo "error_20ua_out_mv = $&error_src"
echo "error_20ua_in_mv = $&error_snk"
echo "leak_off_pa_at_0.35 = $&leak_lo"
echo "leak_off_pa_at_1.35 = $&leak_hi"

* settling from 0.35 V after en rises at 10 ns, then en falls at 3 us; the step on
* vctrl right after it is the injected charge on C3 and the varactors
tran 100p 3.2u uic
meas tran t10 when v(vctrl)=0.84 cross=1
meas tran vbefore avg v(vctrl) from=2.95u to=2.999u
meas tran vafter avg v(vctrl) from=3.005u to=3.006u
meas tran vc1 avg v(xf.zr) from=2.95u to=2.999u
let settle_ns = 1e9*(t10-10.1e-9)
let inject_mv = 1000*(vafter-vbefore)
let c1_lag_mv = 1000*(vc1-0.85)
let vctrl_error_mv = 1000*(vbefore-0.85)
echo "settle_10mv_ns = $&settle_ns"
echo "injection_step_mv = $&inject_mv"
echo "vctrl_error_mv = $&vctrl_error_mv"
echo "c1_lag_mv = $&c1_lag_mv"
.endc
.end
