* pfd: reset pulse, path skew, lock charge and gain sign of detector and pump

.param tref = 8n
.param lead = 0

* supplies, split to read each block's current
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
iiref vddc iref 20u

* reference and feedback through kit inverters; lead > 0 delays fb
vrefin refin 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
vfbin fbin 0 pulse({vdd} 0 {2n+lead} 100p 100p {tref/2-100p} {tref})
xiref refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
ven en 0 {vdd}

* detector into the pump, vcp held by the bench to read the charge
xpfd vddp 0 ref fb en up upb dn dnb pfd
xcp vddc 0 up upb dn dnb iref en vcp cp
vhold vcp 0 0.85

.tran 2p 34n

.control
op
let tmp = v(vdd)/2
set vhalf = "$&tmp"

foreach vc 0.35 0.85 1.35
  alterparam lead = 0
  reset
  alter vhold dc = $vc
  tran 2p 34n
  meas tran tr_up trig v(up) val=$vhalf rise=4 targ v(up) val=$vhalf fall=4
  meas tran tr_dn trig v(dn) val=$vhalf rise=4 targ v(dn) val=$vhalf fall=4
  meas tran skr trig v(dn) val=$vhalf rise=4 targ v(up) val=$vhalf rise=4
  meas tran skf trig v(dn) val=$vhalf fall=4 targ v(up) val=$vhalf fall=4
  meas tran spu trig v(up) val=$vhalf rise=4 targ v(upb) val=$vhalf fall=4
  meas tran spd trig v(dn) val=$vhalf rise=4 targ v(dnb) val=$vhalf fall=4
  meas tran q0 integ i(vhold) from=24n to=32n
  meas tran ip avg i(vddp) from=24n to=32n
  meas tran ic avg i(vddc) from=24n to=32n
  meas tran vcheck avg v(vcp) from=24n to=32n
  let tr_ps = 1e12*tr_up
  let tr_dn_ps = 1e12*tr_dn
  let skew_rise_ps = 1e12*skr
  let skew_fall_ps = 1e12*skf
  let split_up_ps = 1e12*spu
  let split_dn_ps = 1e12*spd
  echo "split_up_ps_at_$vc = $&split_up_ps"
  echo "split_dn_ps_at_$vc = $&split_dn_ps"
  let pfd_supply_ua = -1e6*ip
  let cp_supply_ua = -1e6*ic
  echo "tr_ps_at_$vc = $&tr_ps"
  echo "tr_dn_ps_at_$vc = $&tr_dn_ps"
  echo "skew_rise_ps_at_$vc = $&skew_rise_ps"
  echo "skew_fall_ps_at_$vc = $&skew_fall_ps"
  echo "pfd_supply_ua_at_$vc = $&pfd_supply_ua"
  echo "cp_supply_ua_at_$vc = $&cp_supply_ua"
  echo "vcp_check_at_$vc = $&vcheck"
  let tmp = q0
  set qlock = "$&tmp"

  alterparam lead = 1n
  reset
  alter vhold dc = $vc
  tran 2p 34n
  meas tran q1 integ i(vhold) from=24n to=32n
  let q_lock_fc = 1e15*{$qlock}
  let icp_eff_ua = 1e6*(q1-{$qlock})/1e-9
  let offset_ps = -1e12*{$qlock}/((q1-{$qlock})/1e-9)
  let gain_sign = (q1-{$qlock} gt 0) - (q1-{$qlock} lt 0)
  echo "q_lock_fc_at_$vc = $&q_lock_fc"
  echo "icp_eff_ua_at_$vc = $&icp_eff_ua"
  echo "offset_ps_at_$vc = $&offset_ps"
  echo "gain_sign_at_$vc = $&gain_sign"
end

* en low: both outputs must stay low with ref leading
alterparam lead = 1n
reset
alter ven dc = 0
tran 2p 34n
meas tran upmax max v(up) from=10n to=34n
meas tran dnmax max v(dn) from=10n to=34n
meas tran qoff integ i(vhold) from=24n to=32n
let qoff_fc = 1e15*qoff
echo "up_max_en_low_v = $&upmax"
echo "dn_max_en_low_v = $&dnmax"
echo "q_en_low_fc = $&qoff_fc"
.endc
.end
