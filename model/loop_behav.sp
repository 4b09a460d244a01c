* loop_behav: behavioural VCO, divider and pump around the kit-cell PFD and the first-cut filter

* tt models, fast form of the kit's .lib tt section
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

* The standard-cell netlist gives W and L in metres times 1e6, so it needs scale=1e-6.
.option scale=1e-6
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.temp 27
.param vsupply=1.8
.param fref=125e6 ndiv=32
.param f0=4.0e9 kvco=150e6 vlock=0.85
.param icp=200e-6
.param r1=13k c1=40p c2=1.0p r3=2k c3=0.3p cvar=0.5p
.param tref0=2n tfb0=3n
.param vstart=0.85

vdd vdd 0 {vsupply}

* reference, through a kit inverter
vrefsrc refsrc 0 pulse({vsupply} 0 {tref0} 100p 100p {0.5/fref-100p} {1/fref})
xrefinv refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* PFD enable, released after the flops have settled
vensrc ensrc 0 pwl(0 {vsupply} 0.9n {vsupply} 1.0n 0)
xeninv ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* VCO phase deviation in cycles
* The absolute phase f0*time is added in closed form, so the integrator node stays small and
* reltol does not loosen the phase.
cphase dphase 0 1n
bphase 0 dphase i = 1n*kvco*(v(vctrl)-vlock)
* Nothing loads vco and the time step does not follow it, so it is not written out.
bvco vco 0 v = tanh(3*sin(2*pi*(f0*time + v(dphase))))

* divide by 32, fb rising where the divided phase crosses an integer
bdiv fbpre 0 v = 0.5*vsupply*(1 - tanh(30*sin(2*pi*(fref*(time-tfb0) + v(dphase)/ndiv))))
xfbinv fbpre 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* PFD, kit flip-flops with D high and a delayed reset
xffup ref vdd rstb 0 0 vdd vdd up sky130_fd_sc_hd__dfrtp_1
xffdn fb vdd rstb 0 0 vdd vdd dn sky130_fd_sc_hd__dfrtp_1
xand up dn 0 0 vdd vdd both sky130_fd_sc_hd__and2_1
xdly1 both 0 0 vdd vdd both1 sky130_fd_sc_hd__buf_1
xdly2 both1 0 0 vdd vdd both2 sky130_fd_sc_hd__buf_1
xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xrst both2 enb 0 0 vdd vdd rstb sky130_fd_sc_hd__nor2_1

* charge pump
* The current follows the gate voltage linearly: a sharp switch puts its whole charge
* between two time points, and the step placement then leaves ps of false offset.
bcp 0 vcp i = icp*(v(up)-v(dn))/vsupply

* loop filter
cc2 vcp 0 {c2}
rr1 vcp n1 {r1}
cc1 n1 0 {c1}
rr3 vcp vctrl {r3}
cc3 vctrl 0 {c3}
cvar vctrl 0 {cvar}

.ic v(vcp)={vstart} v(n1)={vstart} v(vctrl)={vstart} v(dphase)=0
.option method=trap
* A 40 ps step limit stopped at a reference edge with "timestep too small".
.tran 10p 3u 0 20p

.control
run
shell mkdir -p build/model
set wr_singlescale
set wr_vecnames
* ten digits, so times of some microseconds keep fs resolution
option numdgt=10
wrdata build/model/loop_behav.txt ref fb vctrl
.endc
.end
