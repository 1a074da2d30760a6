discrat_iref loop gain testbench
* ------------------------------------------------------------------
* refloop.sp   Return ratio of the reference loop, Tian injection
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and loads
* ------------------------------------------------------------------

vdda      supply    0         {vdd}
rdda      supply    vdda      10
vpdrain   pdrain    0         0.4
vndrain   ndrain    0         0.6
vprobe    probe     0         0.4

* Reference under test
xref      vdda      0         vbp       vbn       discrat_iref

* Mirror and detector stand-ins, IR probe
xp1       pdrain    vbp       vdda      vdda      sg13_lv_pmos w=2u   l=4u ng=1 m=1
xp2       pdrain    vbp       vdda      vdda      sg13_lv_pmos w=2u   l=4u ng=1 m=1
xp3       pdrain    vbp       vdda      vdda      sg13_lv_pmos w=2u   l=4u ng=1 m=1
xp4       pdrain    vbp       vdda      vdda      sg13_lv_pmos w=2u   l=4u ng=1 m=1
xn1       ndrain    vbn       0         0         sg13_lv_nmos w=0.5u l=5u ng=1 m=1
xn2       ndrain    vbn       0         0         sg13_lv_nmos w=0.5u l=5u ng=1 m=1
xprobe    probe     vbp       vdda      vdda      sg13_lv_pmos w=2u   l=4u ng=1 m=1

* ------------------------------------------------------------------
* Loop break at the follower gate
* ------------------------------------------------------------------

* The break sits between DRAIN1 and GATE2, where both the M1 path and the
* mirror path pass, so the figure is the return ratio of the whole loop
* that sets IR. The cell's own test resistor R2 is lengthened to 1 m in
* the control block and vinj takes its place, so the DC path is exact.
vinj      xref.gate2  xref.drain1  dc 0 ac 1
iinj      0           xref.gate2   dc 0 ac 0

.save v(xref.drain1) v(xref.gate2) i(vinj)

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1
alter @n.xref.xr2.nr1[l]=1

* Operating point
op
let ir_na = @n.xref.xm2.nsg13_lv_nmos[ids]*1e9
let room1 = @n.xref.xm1.nsg13_lv_nmos[vds]  - @n.xref.xm1.nsg13_lv_nmos[vdss]
let room2 = @n.xref.xm2.nsg13_lv_nmos[vds]  - @n.xref.xm2.nsg13_lv_nmos[vdss]
let room3 = @n.xref.xmp1.nsg13_lv_pmos[vds] - @n.xref.xmp1.nsg13_lv_pmos[vdss]
let room4 = @n.xref.xmp2.nsg13_lv_pmos[vds] - @n.xref.xmp2.nsg13_lv_pmos[vdss]
let room  = room1
if room2 < room
  let room = room2
end
if room3 < room
  let room = room3
end
if room4 < room
  let room = room4
end
let headroom_mv = 1e3*room
echo "ir_na = $&ir_na"
echo "headroom_mv = $&headroom_mv"

* Voltage injection
ac dec 40 1 1g
let tv = -v(xref.drain1)/v(xref.gate2)

* Current injection
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 1g
let ix = i(vinj)
let ti = ix/(1 - ix)

* Middlebrook's combination of the two injections
let loop  = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain_db    find gain  at=1
meas ac dc_phase      find phase at=1
meas ac unity_hz      when gain=0 fall=1
meas ac unity_phase   find phase when gain=0 fall=1

* A loop whose DC return ratio is not positive has no margin
let phase_margin_deg = 180 + unity_phase
if abs(dc_phase) > 90
  let phase_margin_deg = -180
end
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
.endc

.end
