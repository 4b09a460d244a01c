* pump_gain: charge per cycle against phase error, detector and pump into a held vcp

.param tref = 8n
.param lead = 0

* supply and reference current
vdd vdd 0 {vdd}
iiref vdd iref 20u

* reference and feedback through kit inverters; lead > 0 delays fb
vrefin refin 0 pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
vfbin fbin 0 pulse({vdd} 0 {2n+lead} 100p 100p {tref/2-100p} {tref})
xiref refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xifb fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
ven en 0 {vdd}

xpfd vdd 0 ref fb en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb iref en vcp cp
vhold vcp 0 0.85

.control
* slope of charge against phase error on each side of lock, in uA (charge per ns)
foreach vc 0.35 0.85 1.35
  foreach ph -1n -0.1n 0 0.1n 1n
    alterparam lead = $ph
    reset
    alter vhold dc = $vc
    tran 2p 34n
    meas tran q integ i(vhold) from=24n to=32n
    let tmp = q
    set q_$ph = "$&tmp"
  end
  let kup = ({$q_1n}-{$q_0})/1e-9*1e6
  let kdn = ({$q_0}-{$q_-1n})/1e-9*1e6
  let kup_small = ({$q_0.1n}-{$q_0})/0.1e-9*1e6
  let kdn_small = ({$q_0}-{$q_-0.1n})/0.1e-9*1e6
  echo "gain_up_ua_at_$vc = $&kup"
  echo "gain_dn_ua_at_$vc = $&kdn"
  echo "gain_up_100ps_ua_at_$vc = $&kup_small"
  echo "gain_dn_100ps_ua_at_$vc = $&kdn_small"
end
.endc
.end
