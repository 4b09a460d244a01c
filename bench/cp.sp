* cp: static pump currents, UP/DN mismatch, disabled leakage and supply current

* supply and reference current
vdd vdd 0 {vdd}
iiref vdd iref 20u

* switch drive through kit inverters, each input set by alter below
vupin upin 0 0
vdnin dnin 0 0
ven en 0 {vdd}
xiu1 upin 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiu2 up 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xid1 dnin 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xid2 dn 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* pump into a held vcp
xcp vdd 0 up upb dn dnb iref en vcp cp
vhold vcp 0 0.85

.control
* results live in variables, since each op opens a new plot
op
let tmp = v(vdd)
set vsup = "$&tmp"
foreach vc 0.35 0.85 1.35
  alter vhold dc = $vc
  alter vupin dc = 0
  alter vdnin dc = $vsup
  op
  let tmp = 1e6*i(vhold)
  set iup = "$&tmp"
  alter vupin dc = $vsup
  alter vdnin dc = 0
  op
  let tmp = -1e6*i(vhold)
  set idn = "$&tmp"
  alter vupin dc = 0
  alter vdnin dc = 0
  op
  let iboth = 1e6*i(vhold)
  let mis = 100*({$iup}-{$idn})/(0.5*({$iup}+{$idn}))
  let misboth = 100*iboth/(0.5*({$iup}+{$idn}))
  let vrep = v(xcp.vrep)
  let vdump = v(xcp.dump)
  let upsd = v(vdd)-v(xcp.xu)
  let dnds = v(xcp.xd)
  echo "icp_up_ua_at_$vc = $iup"
  echo "icp_dn_ua_at_$vc = $idn"
  echo "mismatch_pct_at_$vc = $&mis"
  echo "both_on_net_pct_at_$vc = $&misboth"
  echo "vrep_v_at_$vc = $&vrep"
  echo "vdump_v_at_$vc = $&vdump"
  echo "up_source_vsd_at_$vc = $&upsd"
  echo "dn_sink_vds_at_$vc = $&dnds"
end

* supply current with both switches steered to the dump node
alter vhold dc = 0.85
alter vupin dc = $vsup
alter vdnin dc = $vsup
op
let isup = -1e6*i(vdd)
echo "cp_supply_ua = $&isup"

* disabled: leakage into vcp with the switches idle and with both switches on
alter ven dc = 0
foreach vc 0.35 0.85 1.35
  alter vhold dc = $vc
  alter vupin dc = $vsup
  alter vdnin dc = $vsup
  op
  let leak = 1e12*i(vhold)
  echo "leak_idle_pa_at_$vc = $&leak"
  alter vupin dc = 0
  alter vdnin dc = 0
  op
  let leakon = 1e12*i(vhold)
  echo "leak_on_pa_at_$vc = $&leakon"
end
.endc
.end
