* ------------------------------------------------------------------
* model_blocks.sp   Core leaves joined for the model's block runs
* ------------------------------------------------------------------
* Included after the core's wire loads, which the model bench types in
* from the core netlist. Each deck adds its own fixture on SENSE.

.param cx      = 11.79p
.param mode    = 0
.param testpin = 0
.param release = 5u
.param dischlow = 0

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdda   vdda_in  0 {supply}
rdda   vdda_in  vdda 1
vddd   vddd_in  0 {supply}
rddd   vddd_in  vddd 1
vhalf  half     0 {supply / 2}

* ------------------------------------------------------------------
* Controls through kit inverters, as in the core fixture
* ------------------------------------------------------------------
vdisch disch_in 0 pwl(0 {supply * dischlow} {release} {supply * dischlow} {release + 1n} {supply})
rdisch disch_in disch_n 1k
vmode  mode_in  0 {supply * (1 - mode)}
rmode  mode_in  mode_n 1k
vtest  test_in  0 {supply * (1 - testpin)}
rtest  test_in  test_n 1k
xidisch disch disch_n vddd 0 sg13g2_inv_1
ximode  mode  mode_n  vddd 0 sg13g2_inv_1
xitest  test  test_n  vddd 0 sg13g2_inv_1

* ------------------------------------------------------------------
* Leaves, as discrat_core joins them
* ------------------------------------------------------------------
* Meters (0 V sources) on the mirror's output and the array's pins
* tell the mirror's current from the switches' leakage, and the
* array's part of CREF and CCHK from the switch and wiring.
xiref     vdda 0 vbp vbn                          discrat_iref
xmirror   vdda 0 vbp vbn mirror_out               discrat_mirror
xswitch   vdda 0 disch mode test sense cx cref cchk discrat_switch
xdetector vdda 0 vbp vbn sense disch pulse        discrat_detector
xarray    array_cref array_cchk 0                 discrat_caparray
vmmir     mirror_out sense 0
vmref     cref array_cref 0
vmchk     cchk array_cchk 0

* ------------------------------------------------------------------
* PULSE load and transducer pad
* ------------------------------------------------------------------
xload   pulse_load pulse vddd 0 sg13g2_buf_1
cload   pulse_load 0 5f
cpad    cx 0 0.5p
