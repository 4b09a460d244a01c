* lpf: third-order passive loop filter
.param lpf_r1 = 15.6k lpf_c1 = 60p lpf_c2 = 0.05p lpf_r3 = 300 lpf_c3 = 0.1p

* Geometry from the values at tt: res_high_po_1p41 gives 230.3 ohm/um plus 278 ohm
* of contact heads, and cap_mim_m3_1 gives 2 fF/um^2 on sides grown by 0.15 um.
.param lpf_l1 = {(lpf_r1 - 278)/230.3} lpf_l3 = {(2*lpf_r3 - 278)/230.3}
.param lpf_s1 = {sqrt(lpf_c1/20/2e-15) - 0.15} lpf_s2 = {sqrt(lpf_c2/2e-15) - 0.15} lpf_s3 = {sqrt(lpf_c3/2e-15) - 0.15}

.subckt lpf vcp vctrl vss

* Zero: R1 in series with C1. R1 sets the crossover window, so 15.6 kOhm keeps the flattest
* band (72.5 MHz/V, ff 125 C) at 1.18 MHz. More R1 would cost margin at ss, where the pump's
* lag already holds the steepest bands at 52 deg, and Icp stays at the pump's 200 uA.
xr1 vcp zr vss sky130_fd_pr__res_high_po_1p41 l={lpf_l1}
* C1 in 20 equal plates, because mult= does not scale the kit capacitor
xc1_0 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_1 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_2 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_3 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_4 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_5 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_6 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_7 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_8 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_9 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_10 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_11 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_12 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_13 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_14 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_15 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_16 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_17 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_18 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}
xc1_19 zr vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s1} l={lpf_s1}

* Ripple pole on vcp. The varactors put about 1 pF on vcp through R3, so C2 and C3 stay
* small and the pole near 10 MHz, where the steepest band's margin needs it.
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s2} l={lpf_s2}

* Third pole into the varactors. R3 is kept low so that C3 and the varactors take a pump
* pulse's charge while the pulse lasts. With 1 kOhm, vcp swung far enough within a long pulse
* at the window's ends to push the UP source or the DN sink out of saturation (Design
* failures, Phase detector and pump). Two 600 Ohm pieces sit in parallel, because a single
* 300 Ohm piece would be only 0.1 um long.
xr3a vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l={lpf_l3}
xr3b vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l={lpf_l3}
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={lpf_s3} l={lpf_s3}
.ends lpf
