* ota_schematic.sp  sized OTA in the integrator's network, with loop probes
*
* benches/ota_schematic.py fills the @NAME@ fields and runs one copy per
* corner. The network is the integrator's in the zero state: Rin from the
* inputs, both Rd joined at their far ends, C from each summing node to the
* opposite output, 0.25 pF on each output. A servo acting on the differential
* input alone (unity gain near 0.16 Hz) holds the outputs at their operating
* point. Each loop is broken by a probe (a series voltage source and a shunt
* current source, both off unless their run turns them on): at the OTA inputs
* (differential), at cmfb_ctl between the CMFB diode and the PMOS source
* gates, and at the inputs of the booster_n on xp and the booster_p on yp.

@MODELS@
.temp @TEMP@
.include @NETLIST@

.param vd=0 id=0 vc=0 ic=0 vb=0 ib=0 vy=0 iy=0

vdd   vdd  0 @VDD@
vss   vss  0 0
vocm  vocm 0 @VOCM@
vcm   cm   0 @VCMI@
iref  vdd  ibias @IBIAS@
vdiff dm   0 dc 0 ac 1

* differential input: dm for noise, servo for the operating point
esp1 vinp np servo 0 0.5
esp2 np   cm dm    0 0.5
esn1 vinn nn servo 0 -0.5
esn2 nn   cm dm    0 -0.5
gint 0 servo outp outn 1
cint servo 0 1
rint servo 0 1e12

* network: Rin, Rd to the zero state's joined far ends, C, next-stage load
xrin vinp vxp vinn vxn vss resistor_array
xrd  vxp nz vxn nz vss resistor_array
xc   vxp outn vxn outp mim_array
cop  outp 0 @CNEXT@
con  outn 0 @CNEXT@

* probe at the OTA inputs, differential
vdp inp  vxp dc 0 ac {vd/2}
vdn inn  vxn dc 0 ac {-vd/2}
idp 0 inp dc 0 ac {id/2}
idn 0 inn dc 0 ac {-id/2}

* probe at cmfb_ctl
vcp ctl_core ctl_cmfb dc 0 ac {vc}
icp 0 ctl_core dc 0 ac {ic}

* probes at the booster inputs on xp and yp
vbp xpb xp dc 0 ac {vb}
ibp 0 xpb dc 0 ac {ib}
vyp ypb yp dc 0 ac {vy}
iyp 0 ypb dc 0 ac {iy}

xcore inp inn outp outn ctl_core xp xn yp yn ibias vdd vss xpb ypb ota_core_probe
xcmfb outp outn vocm ctl_cmfb ibias vdd vss cmfb

.control
set noaskquit
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
echo "y_v = $&v(yp)"
echo "x_v = $&v(xp)"
echo "gate_m1_v = $&v(xcore.gnp)"
echo "drain_m3_v = $&v(xcore.xbnp.d3)"
echo "gate_m5_v = $&v(xcore.gpp)"
echo "tail_v = $&v(xcore.tail)"
echo "cmfb_ctl_v = $&v(ctl_core)"
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"

* noise referred to the differential input, 1 kHz to 500 kHz
noise v(outp, outn) vdiff dec 20 1k 500k
let vin = inoise_total * 1e6
echo "vin_uvrms = $&vin"
destroy all

* loop gain by double injection: T = (Tv Ti - 1) / (Tv + Ti + 2). Through the
* integrating capacitor the loop gain also crosses 1 near 1 kHz, so every
* crossing is the last one, the loop's bandwidth.
alter vdiff ac = 0

alterparam vd=1
reset
ac dec 40 100 10g
let vxd = v(inp) - v(inn)
let vyd = v(vxp) - v(vxn)
let gain = (v(outp) - v(outn)) / vxd
let tv = -vyd / vxd
alterparam vd=0
alterparam id=1
reset
ac dec 40 100 10g
let iy = i(vdp) - i(vdn)
let ti = iy / (1 - iy)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let ota = ac1.gain
let lag = cph(t)
meas ac gain_1khz_db find vdb(ota) at=1e3
meas ac ugbw find frequency when vdb(ota)=0 fall=LAST
meas ac cross find frequency when vdb(t)=0 fall=LAST
meas ac pm_phase find lag at=cross
let ugbw_mhz = ugbw / 1e6
let pm_diff_deg = 180 + pm_phase * 180 / pi
echo "gain_1khz_db = $&gain_1khz_db"
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_diff_deg = $&pm_diff_deg"
alterparam id=0

alterparam vc=1
reset
ac dec 40 100 10g
let tv = -v(ctl_cmfb) / v(ctl_core)
alterparam vc=0
alterparam ic=1
reset
ac dec 40 100 10g
let iy = i(vcp)
let ti = iy / (1 - iy)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let lag = cph(t)
meas ac cross_cm find frequency when vdb(t)=0 fall=LAST
meas ac pm_cm_phase find lag at=cross_cm
let pm_cm_deg = 180 + pm_cm_phase * 180 / pi
echo "pm_cm_deg = $&pm_cm_deg"
alterparam ic=0

alterparam vb=1
reset
ac dec 40 100 10g
let tv = -v(xp) / v(xpb)
alterparam vb=0
alterparam ib=1
reset
ac dec 40 100 10g
let iy = i(vbp)
let ti = iy / (1 - iy)
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let lag = cph(t)
meas ac cross_b find frequency when vdb(t)=0 fall=LAST
meas ac pm_b_phase find lag at=cross_b
let pm_booster_n_deg = 180 + pm_b_phase * 180 / pi
echo "pm_booster_n_deg = $&pm_booster_n_deg"
alterparam ib=0

alterparam vy=1
reset
ac dec 40 100 10g
let tv = -v(yp) / v(ypb)
alterparam vy=0
alterparam iy=1
reset
ac dec 40 100 10g
let iy = i(vyp)
let ti = iy / (1 - iy)
let t = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let lag = cph(t)
meas ac cross_y find frequency when vdb(t)=0 fall=LAST
meas ac pm_y_phase find lag at=cross_y
let pm_booster_p_deg = 180 + pm_y_phase * 180 / pi
echo "pm_booster_p_deg = $&pm_booster_p_deg"
.endc
.end
