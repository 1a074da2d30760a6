discrat_iref loop gain testbench
* ------------------------------------------------------------------
* refloop.sp   Return ratio of the reference loop, Tian injection
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, reference and its loads
* ------------------------------------------------------------------

vdda      supply    0         {vdd}
rdda      supply    vdda      10
vout      out       0         0.4
vsense    sense     0         0
vdisch    disch     0         {vdd}
vprobe    probe     0         0.4

* The mirror and the detector load VBP and VBN as in the core, with
* SENSE held at ground under DISCH as between conversions.
xref      vdda      0         vbp       vbn       discrat_iref
xmirror   vdda      0         vbp       vbn       out       discrat_mirror
xdetector vdda      0         vbp       vbn       sense     disch     pulse  discrat_detector
cpulse    pulse     0         10f

* IR probe, a copy of MP2 into 0.4 V
xprobe    probe     vbp       vdda      vdda      sg13_lv_pmos w=4u   l=4u ng=1 m=1

* ------------------------------------------------------------------
* Loop break at the follower gate
* ------------------------------------------------------------------

* The break sits between DRAIN1 and GATE2, where both the M1 path and the
* mirror path pass, so the figure is the return ratio of the whole loop
* that sets IR. vinj lies across the cell's test resistor R2 and holds
* 0 V across it, so R2 carries no current and the DC path is exact.
vinj      xref.gate2  xref.drain1  dc 0 ac 1
iinj      0           xref.gate2   dc 0 ac 0

* ------------------------------------------------------------------
* Replicas for the saturation voltages
* ------------------------------------------------------------------

* The cell's devices are renumbered once it is extracted, so each one is
* copied here with its terminals driven from the labelled nets. Only the
* replicas' VDSsat is read.
ed1       rdrain1   0         xref.drain1  0  1
eg2       rgate2    0         xref.gate2   0  1
ebp       rvbp      0         vbp          0  1
ebn       rvbn      0         vbn          0  1
xrmp1     rdrain1   rvbp      vdda      vdda      sg13_lv_pmos w=4u   l=4u ng=1 m=1
xrmp2     rvbp      rvbp      vdda      vdda      sg13_lv_pmos w=4u   l=4u ng=1 m=1
xrm2      rvbp      rgate2    rvbn      0         sg13_lv_nmos w=4u   l=1u ng=1 m=1
xrm1      rdrain1   rvbn      0         0         sg13_lv_nmos w=0.5u l=20u ng=1 m=1

.save v(vdda) v(vbp) v(vbn) v(xref.drain1) v(xref.gate2) i(vinj) i(vprobe)

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1

* Operating point
op
let ir_na = i(vprobe)*1e9
let room1 = v(xref.drain1) - @n.xrm1.nsg13_lv_nmos[vdss]
let room2 = v(vbp) - v(vbn) - @n.xrm2.nsg13_lv_nmos[vdss]
let room3 = v(vdda) - v(xref.drain1) - abs(@n.xrmp1.nsg13_lv_pmos[vdss])
let room4 = v(vdda) - v(vbp) - abs(@n.xrmp2.nsg13_lv_pmos[vdss])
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
