* bias: known-answer tests of the settling measurement used in bench/bias.sp

* any circuit gives the time axis
vsrc a 0 1
xr a 0 0 sky130_fd_pr__res_high_po_0p69 l=20

.control
tran 10n 12u

define settle(x, xf, tol, t0, win) vecmax((time - t0) * win * (abs(x - xf) gt tol))
let win = (time gt 1u)
let step = (time gt 1u)

* rising, tau 1 us from t0 = 1 us: ln(100) us
let rise = step * (1 - exp(-(time - 1u)/1u))
let check_rise_us = settle(rise, 1, 0.01, 1u, win) * 1e6

* falling from 1.5, tau 2 us: 2 ln(50) us
let fall = 1 + 0.5 * exp(-(time - 1u)/2u)
let check_fall_us = settle(fall, 1, 0.01, 1u, win) * 1e6

* 1 MHz ring under a 1 us envelope of 0.2: last excursion before ln(20) us
let ring = 1 + step * 0.2 * exp(-(time - 1u)/1u) * cos(2*pi*1e6*(time - 1u))
let check_ring_us = settle(ring, 1, 0.01, 1u, win) * 1e6

* never settles: reads the whole window, 11 us
let stuck = 1.1 + 0 * time
let check_stuck_us = settle(stuck, 1, 0.01, 1u, win) * 1e6

let ok_rise = abs(check_rise_us - 4.605) lt 0.02
let ok_fall = abs(check_fall_us - 7.824) lt 0.02
let ok_ring = (check_ring_us gt 2.5) * (check_ring_us lt 2.996)
let ok_stuck = abs(check_stuck_us - 11) lt 0.02
let check_pass = ok_rise * ok_fall * ok_ring * ok_stuck

echo "check_rise_us = $&check_rise_us"
echo "check_fall_us = $&check_fall_us"
echo "check_ring_us = $&check_ring_us"
echo "check_stuck_us = $&check_stuck_us"
echo "check_pass = $&check_pass"
.endc
.end
