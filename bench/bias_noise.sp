* bias: output noise of vbv, vref and iref at tt

vsup vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
xdut vdd 0 en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias

* pump diode on iref; hsense turns the pin current into volts for .noise
vsiref iref ipin 0
xdiode ipin ipin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
hsense isense 0 vsiref 1

xtails td vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=161.16 ps=161.16
vtails td 0 0.6
xlref vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlbv vbv 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
* KLU breaks .noise
option sparse

noise v(vbv) vsup dec 20 1k 100Meg
setplot noise1
let at100k = abs(frequency - 100k) lt 1
let at1m = abs(frequency - 1Meg) lt 1
let vbv_nv_100k = vecmax(onoise_spectrum * at100k) * 1e9
let vbv_nv_1m = vecmax(onoise_spectrum * at1m) * 1e9
echo "vbv_nv_100k = $&vbv_nv_100k"
echo "vbv_nv_1m = $&vbv_nv_1m"

noise v(isense) vsup dec 20 1k 100Meg
setplot noise3
let at100k = abs(frequency - 100k) lt 1
let at1m = abs(frequency - 1Meg) lt 1
let iref_pa_100k = vecmax(onoise_spectrum * at100k) * 1e12
let iref_pa_1m = vecmax(onoise_spectrum * at1m) * 1e12
echo "iref_pa_100k = $&iref_pa_100k"
echo "iref_pa_1m = $&iref_pa_1m"

noise v(vref) vsup dec 20 1k 100Meg
setplot noise5
let at100k = abs(frequency - 100k) lt 1
let at1m = abs(frequency - 1Meg) lt 1
let vref_nv_100k = vecmax(onoise_spectrum * at100k) * 1e9
let vref_nv_1m = vecmax(onoise_spectrum * at1m) * 1e9
echo "vref_nv_100k = $&vref_nv_100k"
echo "vref_nv_1m = $&vref_nv_1m"
.endc
.end
