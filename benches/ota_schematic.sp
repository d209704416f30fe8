* ota_schematic.sp  sized OTA in the integrator's network, with loop probes
*
* benches/ota_schematic.py fills the @NAME@ fields, and the sign-off
* command's header gives the models, temperature and vdd. The network is the
* integrator's in the zero state: Rin from the inputs, both Rd joined at their
* far ends, C from each summing node to the opposite output, 0.25 pF on each
* output. A servo acting on the differential input alone (unity gain near
* 0.16 Hz) holds the outputs at their operating point. The OTA is the flat
* ota_probe, whose gates on cmfb_ctl, xp, xn, yp and yn sit on nets of their
* own (g_NET), the driving side staying on the port (d_NET).

.param vd=0 id=0 @PARAMS@

vdd   vdd  0 {vdd}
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

* probes on the broken nets
@PROBES@

@DUT@

.control
set noaskquit
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
@READINGS@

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

* common-mode and booster loops, each in two runs of its own
@MARGINS@
.endc
.end
