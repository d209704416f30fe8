* harness.sp  supplies, references, servo and load of the integrator benches
*
* The servo acts on the differential input alone and leaves the input common
* mode at vcmi. A feedforward of the held state's DAC current sets most of the
* differential input, and a low-pass (far below 0.1 Hz) of the clipped output
* difference adds the rest. Its DC gain gservo is only 0.1, which still nulls
* the input to a few uV through the OTA's own gain and leaves the outputs a few
* tens of mV apart. A servo of higher gain makes Newton steps on the way to the
* operating point put tens of volts across Rin now and then, where the kit's
* res_xhigh_po expression turns negative and enable_noisy_r takes its root,
* which ngspice reports as an error. dm carries the AC and noise input.

.param vcmi=0.7 vocm=0.8 vrefp=1.1 vrefn=0.3 ibias=10u cnext=0.25p gservo=0.1

* DAC state held by the operating point: su for +1, sd for -1, sz for zero
.param su=0 sd=0 sz=1
* the input that carries a level's current through Rin, 2 Rin / Rd = 2.08 at tt
.param vff={2.08 * (vrefp - vcmi) * (sd - su)}

vdd   vdd   0 {vdd}
vss   vss   0 0
vrp   vrefp 0 {vrefp}
vrn   vrefn 0 {vrefn}
vcm   vocm  0 {vocm}
iref  vdd   ibias {ibias}
vcmi  cm    0 {vcmi}
vdiff dm    0 dc 0 ac 1

* differential input
bint  0 servo i = 1e-3 * tanh(gservo * v(voutn, voutp))
rint  servo 0 1e3
cint  servo 0 1e4
bsum  sum 0 v = vff + v(servo) + v(dm)
esp   vinp cm sum 0 0.5
esn   vinn cm sum 0 -0.5

* next-stage load
cop voutp 0 {cnext}
con voutn 0 {cnext}

* gmin stepping in finer steps than ngspice's factor of 10; in one run of 40
* mismatch samples of the zero state it met the error above in 3 against 6
.option gminfactor=3

* starting values near the held state's solution
.nodeset v(servo)=0 v(voutp)={vocm} v(voutn)={vocm} v(xdut.vxp)={vcmi} v(xdut.vxn)={vcmi}
+ v(xdut.n1)={vcmi+(vrefp-vcmi)*su-(vrefp-vcmi)*sd} v(xdut.n2)={vcmi-(vrefp-vcmi)*su+(vrefp-vcmi)*sd}
