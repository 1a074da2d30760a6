* ------------------------------------------------------------------
* fixture.spice   Core with supplies, drivers and transducer pin
* ------------------------------------------------------------------

* Defaults; each deck's .control changes them with alterparam
.param cx      = 10p
.param mode    = 0
.param testpin = 0
.param release = 12u

.include $ROOT/spice/discrat_core.spice

* ------------------------------------------------------------------
* Supplies, ramped over 1 us
* ------------------------------------------------------------------
vdda   vdda_in  0 pwl(0 0 1u {supply + 0})
rdda   vdda_in  vdda 1
vddd   vddd_in  0 pwl(0 0 1u {supply + 0})
rddd   vddd_in  vddd 1
vhalf  half     0 {supply / 2}

* ------------------------------------------------------------------
* Controls through kit inverters, so each source drives the complement
* ------------------------------------------------------------------
vdisch disch_in 0 pwl(0 0 {release} 0 {release + 1n} {supply + 0})
rdisch disch_in disch_n 1k
vmode  mode_in  0 {supply * (1 - mode)}
rmode  mode_in  mode_n 1k
vtest  test_in  0 {supply * (1 - testpin)}
rtest  test_in  test_n 1k
xidisch disch disch_n vddd 0 sg13g2_inv_1
ximode  mode  mode_n  vddd 0 sg13g2_inv_1
xitest  test  test_n  vddd 0 sg13g2_inv_1

* ------------------------------------------------------------------
* Core, its PULSE load, and the transducer behind its pin
* ------------------------------------------------------------------
xcore   vdda 0 disch mode test cx pulse discrat_core
xload   pulse_load pulse vddd 0 sg13g2_buf_1
cload   pulse_load 0 5f

cpad    cx     0 0.5p
rbond   cx     bond 0.2
lbond   bond   sensor 2n
csensor sensor 0 {cx}
