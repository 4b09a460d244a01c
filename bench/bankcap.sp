* bankcap: differential capacitance of the bank and varactor at 4 GHz, every code at both vctrl ends

* supplies
vsup vdd 0 dc {vdd}
vp_vdd p_vdd 0 dc {vdd}

* bias block for vbv, enabled, iref into the pump's diode
vbias_in bias_in 0 dc 0
xi_bias bias_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_2
xbias vdd 0 bias_en iref vref vbn vcm vbv vmid vwin_hi vwin_lo bias
xm_iref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* band code through kit inverters, set per run below
vb0 b0_in 0 dc 0
vb1 b1_in 0 dc 0
vb2 b2_in 0 dc 0
vb3 b3_in 0 dc 0
vb4 b4_in 0 dc 0
xi_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
xi_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
xi_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
xi_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
xi_b4 b4_in 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2

* tank held at its 0 V DC level, driven differentially with 1 V
vtp tp 0 dc 0 ac 0.5
vtn tn 0 dc 0 ac 0.5 180
vctl vctrl 0 dc 0.35

xvar tp tn vctrl vbv varactor
xbank tp tn b0 b1 b2 b3 b4 vdd 0 bank

.control
op
let vsup = v(p_vdd)
let vbv_v = v(vbv)
set supply = "$&vsup"
echo "vbv_v = $&vbv_v"
destroy all

* one .ac point a code and vctrl end; the post script reads the lines it echoes
foreach vc 0.35 1.35
  alter vctl dc = $vc
  let code = 0
  while code < 32
    let rest = code
    foreach source vb0 vb1 vb2 vb3 vb4
      let level = $supply * (1 - (rest - 2 * floor(rest / 2)))
      alter $source dc = $&level
      let rest = floor(rest / 2)
    end
    ac lin 1 4e9 4e9
    let cdiff_ff = imag(i(vtn) - i(vtp)) / (4 * pi * 4e9) * 1e15
    echo "bankcap code $&code vctrl $vc cdiff_ff $&cdiff_ff"
    destroy all
    let code = code + 1
  end
end
.endc
.end
