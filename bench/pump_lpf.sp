* pump_lpf: kit resistance and capacitance of the loop filter

* filter seen from vcp with vctrl held, and from vctrl with vcp held
vdd vdd 0 {vdd}
xf1 p1 q1 0 lpf
vp1 p1 0 dc 1 ac 1
vq1 q1 0 0
xf2 p2 q2 0 lpf
vp2 p2 0 0
vq2 q2 0 dc 0 ac 1

* known network for the extraction itself: 10k, 30p, 2p, 3k, 0.5p
rk1 p3 k3 10k
ck1 k3 0 30p
ck2 p3 0 2p
rk3 p3 q3 3k
ck3 q3 0 0.5p
vp3 p3 0 dc 1 ac 1
vq3 q3 0 0
rk1b p4 k4 10k
ck1b k4 0 30p
ck2b p4 0 2p
rk3b p4 q4 3k
ck3b q4 0 0.5p
vp4 p4 0 0
vq4 q4 0 dc 0 ac 1

.control
* R3 from DC; C1 and C2 from 10 kHz; R1 from 50 MHz, where C1 is a short;
* at 50 MHz the R1-C1 branch still adds -1/(w^2 R1^2 C1) to the capacitance
op
let tmp = -1/i(vp1)
set r3a = "$&tmp"
let tmp = -1/i(vp3)
set r3b = "$&tmp"
ac lin 1 10k 10k
let w = 2*pi*10e3
let tmp = imag(-i(vp1))/w
set clowa = "$&tmp"
let tmp = imag(-i(vp3))/w
set clowb = "$&tmp"
ac lin 1 50meg 50meg
let w = 2*pi*50e6
let ya = -i(vp1) - 1/{$r3a}
let yb = -i(vp3) - 1/{$r3b}
let r1a = 1/real(ya)
let r1b = 1/real(yb)
let c1a = {$clowa} - imag(ya)/w
let c1b = {$clowb} - imag(yb)/w
let c2a = imag(ya)/w + 1/(w*w*r1a*r1a*c1a)
let c2b = imag(yb)/w + 1/(w*w*r1b*r1b*c1b)
let c3a = imag(-i(vq2) - 1/{$r3a})/w
let c3b = imag(-i(vq4) - 1/{$r3b})/w

let r1_kohm = r1a/1000
let c1_pf = 1e12*c1a
let c2_pf = 1e12*c2a
let r3_kohm = {$r3a}/1000
let c3_pf = 1e12*c3a
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r3_kohm = $&r3_kohm"
echo "c3_pf = $&c3_pf"

* extraction check: worst relative error on the known network, in percent
let e1 = abs(r1b/10e3-1)
let e2 = abs(c1b/30e-12-1)
let e3 = abs(c2b/2e-12-1)
let e4 = abs({$r3b}/3e3-1)
let e5 = abs(c3b/0.5e-12-1)
let ework = 100*max(max(max(e1,e2),max(e3,e4)),e5)
echo "extraction_error_pct = $&ework"
.endc
.end
