Discrat discharge of SENSE and the transducer through the switch
* ------------------------------------------------------------------
* switch.sp   Discharge from VDDA with the mirror current flowing
* ------------------------------------------------------------------

vdda   vdda_in  0 {vdd}
rdda   vdda_in  vdda 1

* DISCH rises at 2 us; MODE and TEST low select the transducer
vdisch disch_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rdisch disch_in disch_n 1k
vsel   sel_in   0 {vdd}
rsel   sel_in   sel_n 1k
xidisch disch disch_n vdda 0 sg13g2_inv_1
ximode  mode  sel_n   vdda 0 sg13g2_inv_1
xitest  test  sel_n   vdda 0 sg13g2_inv_1

* Switch with the mirror's current into SENSE, 11.79 pF behind the pin
xswitch vdda 0 disch mode test sense cx cref cchk discrat_switch
xref    vdda 0 vbp vbn discrat_iref
xmirror vdda 0 vbp vbn msense discrat_mirror
vimeas  msense sense 0
xarray  cref cchk 0 discrat_caparray
cpad    cx 0 0.5p
rbond   cx bond 0.2
lbond   bond sensor 2n
csensor sensor 0 11.79p

.ic v(sense)={vdd} v(cx)={vdd} v(bond)={vdd} v(sensor)={vdd}
.control
tran 5n 8u uic
meas tran v_final find v(sense) at=7.9u
meas tran i_final find i(vimeas) at=7.9u
let band = v_final + 1e-4
meas tran t_settle when v(sense)=band cross=last
let settle_us = (t_settle - 2e-6) * 1e6
let ron_kohm = v_final / i_final / 1e3
echo "settle_us = $&settle_us"
echo "ron_kohm = $&ron_kohm"
.endc

.end
