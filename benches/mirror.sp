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
save v(xhold.vcas) v(xhold.mirror) v(xramp.vcas) v(xramp.mirror)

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
let iramp = (iout[25] + 2 * iout[125] + iout[225]) / 4
let mirrorstep  = v(xhold.mirror)[225] - v(xhold.mirror)[0]
let cascodestep = v(xhold.vcas)[225] - v(xhold.vcas)[0]
set iramp       = "$&iramp"
set mirrorstep  = "$&mirrorstep"
set cascodestep = "$&cascodestep"
echo "iout_na = $&iout_na"
echo "rout_gohm = $&rout_gohm"
echo "headroom_v = $&headroom_v"

* Release into 10 pF
tran 10n 150u 0 100n
meas tran isupply avg i(vsuphold) from=40u to=50u
meas tran iheld avg i(vheld) from=40u to=50u
let ibias_na = (isupply - iheld) * 1e9
meas tran tstart when v(cx)=0.05 rise=1
meas tran tmiddle when v(cx)=0.25 rise=1
meas tran tend when v(cx)=0.45 rise=1
meas tran vhold find v(cx) at=1.9u
let slope          = 0.4 / (tend - tstart)
let ramp_error_pct = 100 * (slope * 10p / $iramp - 1)
let ramp_bend_pct  = 100 * ((tend - tmiddle) / (tmiddle - tstart) - 1)
let cout_ff        = 1e15 * ($iramp / slope - 10p)
let vhold_mv       = vhold * 1e3

* Bias nodes against their DC values
* Each node's move from the hold to V(OUT) = 0.45 V is compared with its DC move over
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
