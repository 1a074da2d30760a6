discrat_mirror testbench
* ------------------------------------------------------------------
* mirror.sp   Output mirror current, swing and ramp testbench
* ------------------------------------------------------------------

* Supplies
vdda      vdda      0       {vdd}
vss       vss       0       0
vsuphold  vdda      vddhold 0
vsupramp  vdda      vddramp 0

* Reference
xref      vdda      vss     vbp     vbn     discrat_iref

* Mirror with OUT held
xhold     vddhold   vss     vbp     vbn     held    discrat_mirror
vheld     held      vss     0.4

* Mirror charging 10 pF through the switch, transducer selected
xramp     vddramp   vss     vbp     vbn     sense   discrat_mirror
xswitch   vdda      vss     disch   mode    test    sense   cx   cref   cchk   discrat_switch
xarray    cref      cchk    vss     discrat_caparray
csense    cx        vss     10p

* Detector on the same bias, SENSE driven for its DC trip, DISCH low
xtrip     vdda      vss     vbp     vbn     probe   vss     trippulse discrat_detector
vprobe    probe     vss     0
ctrip     trippulse vss     10f

* DISCH falls at 2 us, through a kit inverter; MODE and TEST low
vdisch    disch_in  vss     pwl(0 0 2u 0 2.001u {vdd})
rdisch    disch_in  disch_n 1k
vsel      sel_in    vss     {vdd}
rsel      sel_in    sel_n   1k
xidisch   disch     disch_n vdda    vss     sg13g2_inv_1
ximode    mode      sel_n   vdda    vss     sg13g2_inv_1
xitest    test      sel_n   vdda    vss     sg13g2_inv_1

.control
set num_threads=1
save v(vdda) v(held) v(sense) v(cx) vheld#branch vsuphold#branch
save v(xhold.vcas) v(xhold.mirror) v(xramp.vcas) v(xramp.mirror) v(xtrip.starve) v(probe)

* Detector trip
* The trip is the SENSE level at which the starved node falls through
* half the supply. The ramp figures below are taken up to it.
dc vprobe 0 1.32 1m
let starve = v(xtrip.starve)
let half   = v(vdda)[0] / 2
meas dc trip when starve=half fall=1
set trip = "$&trip"
let middle = (0.05 + trip) / 2
set middle = "$&middle"
echo "trip_v = $&trip"

* Output current against V(OUT)
* The sweep step is 2 mV, so index k is V(OUT) = 2k mV. Currents are read from the
* vector because a meas result keeps only about seven digits.
dc vheld 0 1.32 2m
let iout   = i(vheld)
let supply = v(vdda)[0]
let iout_na    = iout[200] * 1e9
let rout_gohm  = 0.4 / (iout[100] - iout[300]) / 1e9
let limit = 0.99 * iout[200]
meas dc vtop when iout=limit fall=last
let headroom_v = supply - vtop
let trip_margin_v = vtop - $trip
let mirrorout  = v(xhold.mirror)
let cascodeout = v(xhold.vcas)
meas dc ilow    find iout at=0.05
meas dc imiddle find iout at=$middle
meas dc itrip   find iout at=$trip
meas dc mirrortrip  find mirrorout  at=$trip
meas dc cascodetrip find cascodeout at=$trip
let iramp = (ilow + 2 * imiddle + itrip) / 4
let mirrorstep  = mirrortrip - mirrorout[0]
let cascodestep = cascodetrip - cascodeout[0]
set iramp       = "$&iramp"
set mirrorstep  = "$&mirrorstep"
set cascodestep = "$&cascodestep"
echo "iout_na = $&iout_na"
echo "rout_gohm = $&rout_gohm"
echo "headroom_v = $&headroom_v"
echo "trip_margin_v = $&trip_margin_v"

* Release into 10 pF
tran 10n 150u 0 100n
meas tran isupply avg i(vsuphold) from=40u to=50u
meas tran iheld avg i(vheld) from=40u to=50u
let ibias_na = (isupply - iheld) * 1e9
meas tran tstart when v(cx)=0.05 rise=1
meas tran tmiddle when v(cx)=$middle rise=1
meas tran tend when v(cx)=$trip rise=1
meas tran vhold find v(cx) at=1.9u
let slope          = ($trip - 0.05) / (tend - tstart)
let ramp_error_pct = 100 * (slope * 10p / $iramp - 1)
let ramp_bend_pct  = 100 * ((tend - tmiddle) / (tmiddle - tstart) - 1)
let cout_ff        = 1e15 * ($iramp / slope - 10p)
let vhold_mv       = vhold * 1e3

* Bias nodes against their DC values
* Each node's move from the hold to the trip is compared with its DC move over
* the same span, so only a time dependence is left.
meas tran mirrorhold  find v(xramp.mirror) at=1.9u
meas tran mirrorend   find v(xramp.mirror) at=tend
meas tran cascodehold find v(xramp.vcas)   at=1.9u
meas tran cascodeend  find v(xramp.vcas)   at=tend
let mirror_drift_uv  = 1e6 * (mirrorend - mirrorhold - $mirrorstep)
let cascode_drift_uv = 1e6 * (cascodeend - cascodehold - $cascodestep)

echo "ibias_na = $&ibias_na"
echo "vhold_mv = $&vhold_mv"
echo "ramp_error_pct = $&ramp_error_pct"
echo "ramp_bend_pct = $&ramp_bend_pct"
echo "cout_ff = $&cout_ff"
echo "mirror_drift_uv = $&mirror_drift_uv"
echo "cascode_drift_uv = $&cascode_drift_uv"
.endc

.end
