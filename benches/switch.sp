Discrat discharge of SENSE and the transducer through the switch
* ------------------------------------------------------------------
* switch.sp   Discharge, leakage and SENSE load of the switch
* ------------------------------------------------------------------

vdda   vdda_in  0 {vdd}
rdda   vdda_in  vdda 1

* ------------------------------------------------------------------
* Discharge from VDDA with the mirror current flowing
* ------------------------------------------------------------------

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

* ------------------------------------------------------------------
* Leakage into SENSE in a pulse
* ------------------------------------------------------------------

* Two more switches with DISCH low, one converting the transducer and
* one CREF. A measuring source holds SENSE at 0.8 V, the trip voltage
* in view; each unselected capacitor rests at VSS on its own ground
* switch, and the selected one follows SENSE.
vlhigh  lhigh_in 0 {vdd}
rlhigh  lhigh_in lhigh 1k
vllow   llow_in  0 0
rllow   llow_in  llow 1k
xildis  ldisch lhigh vdda 0 sg13g2_inv_1
xilset  lset   llow  vdda 0 sg13g2_inv_1
xilclr  lclr   lhigh vdda 0 sg13g2_inv_1

xleakx  vdda 0 ldisch lclr lclr xsense xcx xcref xcchk discrat_switch
vleakx  xsense 0 0.8
xarrayx xcref xcchk 0 discrat_caparray
cpadx   xcx 0 0.5p
rbondx  xcx xbond 0.2
lbondx  xbond xsensor 2n
csensx  xsensor 0 11.79p

xleakr  vdda 0 ldisch lset lclr rsense rcx rcref rcchk discrat_switch
vleakr  rsense 0 0.8
xarrayr rcref rcchk 0 discrat_caparray
cpadr   rcx 0 0.5p
rbondr  rcx rbond 0.2
lbondr  rbond rsensor 2n
csensr  rsensor 0 11.79p

* The clamps at the CX entry alone, at the schematic's sizes, held at
* 0.8 V: the grounded-gate NMOS stack to VSS and the gate-tied PMOS to
* VDDA
vclampn nclamp 0 0.8
xclampa nclamp 0 nmiddle 0 sg13_lv_nmos w=0.3u l=0.13u
xclampb nmiddle 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
vclampp pclamp 0 0.8
xclampp pclamp vdda vdda vdda sg13_lv_pmos w=0.78u l=0.5u

* ------------------------------------------------------------------
* Capacitance on SENSE
* ------------------------------------------------------------------

* A fourth switch converting the transducer, SENSE and the CX pin both
* held at 0.4 V, 1 mV of AC on SENSE. The selected gate's conductance
* is real, so the imaginary part of the SENSE current gives the
* capacitance that the switch puts on SENSE.
xload   vdda 0 ldisch lclr lclr csense ccx ccref ccchk discrat_switch
vload   csense 0 dc 0.4 ac 1m
vloadcx ccx 0 0.4
xarrayc ccref ccchk 0 discrat_caparray

.ic v(sense)={vdd} v(cx)={vdd} v(bond)={vdd} v(sensor)={vdd}
.control
set num_threads=1

op
let leak_cx_na  = -i(vleakx) * 1e9
let leak_ref_na = -i(vleakr) * 1e9
let leak_sense_na = leak_cx_na
if abs(leak_ref_na) > abs(leak_cx_na)
  let leak_sense_na = leak_ref_na
end
let clamp_leak_pa = (abs(i(vclampn)) + abs(i(vclampp))) * 1e12
echo "leak_cx_na = $&leak_cx_na"
echo "leak_ref_na = $&leak_ref_na"
echo "leak_sense_na = $&leak_sense_na"
echo "clamp_leak_pa = $&clamp_leak_pa"

ac lin 1 1k 1k
let sense_ff = imag(-i(vload)) / 1m / (2 * pi * 1e3) * 1e15
echo "sense_ff = $&sense_ff"

* The run starts from an operating point with SENSE and the transducer
* held at VDDA. With uic the three fixture switches start from zero as
* well, and the fast run stalled in that start.
tran 5n 8u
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
