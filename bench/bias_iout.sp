* bias: iref against its pin voltage, vbn unit against its drain, vcm impedance

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

* iref pin held by a swept source in place of the pump diode
vpin iref 0 0.87

* CML unit on vbn with a swept drain, and the tails' gates
vunit ud 0 0.6
xunit ud vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
xtails td vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=161.16 ps=161.16
vtails td 0 0.6

* probe current into vcm for its impedance
iprobe 0 vcm dc 0 ac 1
xlcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
dc vpin 0.6 1.1 0.05
let ip = i(vpin)
meas dc iref_060 find ip at=0.6
meas dc iref_075 find ip at=0.75
meas dc iref_090 find ip at=0.9
meas dc iref_105 find ip at=1.05
let iref_span_pct = 100*(iref_060 - iref_105)/iref_090
let iref_060_ua = iref_060*1e6
let iref_075_ua = iref_075*1e6
let iref_090_ua = iref_090*1e6
let iref_105_ua = iref_105*1e6
echo "iref_060_ua = $&iref_060_ua"
echo "iref_075_ua = $&iref_075_ua"
echo "iref_090_ua = $&iref_090_ua"
echo "iref_105_ua = $&iref_105_ua"
echo "iref_span_pct = $&iref_span_pct"

dc vunit 0.2 1.0 0.05
let iu = -i(vunit)
meas dc iunit_030 find iu at=0.3
meas dc iunit_060 find iu at=0.6
meas dc iunit_090 find iu at=0.9
let iunit_030_ua = iunit_030*1e6
let iunit_060_ua = iunit_060*1e6
let iunit_090_ua = iunit_090*1e6
echo "iunit_030_ua = $&iunit_030_ua"
echo "iunit_060_ua = $&iunit_060_ua"
echo "iunit_090_ua = $&iunit_090_ua"

ac lin 3 3G 5G
let zcm = mag(v(vcm))
let zcm_4g_ohm = zcm[1]
echo "zcm_4g_ohm = $&zcm_4g_ohm"
.endc
.end
