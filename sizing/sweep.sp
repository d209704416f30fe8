* sweep.sp  gm/ID characterisation of one device at one corner and temperature
*
* python -m tulka.sizing.sweep fills the @NAME@ fields and runs one copy of
* this deck per device, corner and temperature, each in its own folder. Every
* length is its own instance with its own drain sense source, so one sweep of
* the shared gate, drain and body sources characterises all lengths at once.
* Voltages of a PMOS carry the sign of its polarity; the tables hold magnitudes.

@MODELS@
.temp @TEMP@

vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
@INSTANCES@

.control
set appendwrite
foreach vsb @VSB@
  alter vb dc = $vsb
  foreach vds @VDS@
    alter vd dc = $vds

    * operating point columns over the gate sweep; the save list is dropped
    * again so that the noise analyses keep every device's contributions
    save @OP_VECTORS@
    dc vg @VGS_START@ @VGS_STOP@ @VGS_STEP@
    wrdata dc.txt @OP_VECTORS@
    destroy all
    delete all

    * channel thermal and flicker noise of each length at 1 kHz and 100 kHz
    foreach vgs @VGS_LIST@
      alter vg dc = $vgs
@NOISE@
    end
  end
end
.endc
.end
