discrat_iref start-up testbench
* ------------------------------------------------------------------
* startup.sp   Reference start-up on ramped and steady supplies
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

* 10 us ramp
vramp     supramp   0         pwl(0 0 10u {vdd})
rramp     supramp   vddramp   10

* Steady supply, loop held at zero current by .ic
vheld     supheld   0         {vdd}
rheld     supheld   vddheld   10

* 10 ms ramp
vslow     supslow   0         pwl(0 0 10m {vdd})
rslow     supslow   vddslow   10

* Mirror outputs and probes
vout      out       0         0.4
vsense    sense     0         0
vpramp    proberamp 0         0.4
vpheld    probeheld 0         0.4
vpslow    probeslow 0         0.4

* ------------------------------------------------------------------
* References under test, each with its mirror and detector
* ------------------------------------------------------------------

* The mirror and the detector load VBP and VBN as in the core, with
* SENSE held at ground and DISCH high as between conversions. A copy
* of MP2 in each carries IR into a 0.4 V probe.
xramp     vddramp   0         vbpramp   vbnramp   discrat_iref
xmramp    vddramp   0         vbpramp   vbnramp   out       discrat_mirror
xdramp    vddramp   0         vbpramp   vbnramp   sense     vddramp   pramp   discrat_detector
xrprobe   proberamp vbpramp   vddramp   vddramp   sg13_lv_pmos w=4u   l=4u ng=1 m=1

xheld     vddheld   0         vbpheld   vbnheld   discrat_iref
xmheld    vddheld   0         vbpheld   vbnheld   out       discrat_mirror
xdheld    vddheld   0         vbpheld   vbnheld   sense     vddheld   pheld   discrat_detector
xhprobe   probeheld vbpheld   vddheld   vddheld   sg13_lv_pmos w=4u   l=4u ng=1 m=1

xslow     vddslow   0         vbpslow   vbnslow   discrat_iref
xmslow    vddslow   0         vbpslow   vbnslow   out       discrat_mirror
xdslow    vddslow   0         vbpslow   vbnslow   sense     vddslow   pslow   discrat_detector
xsprobe   probeslow vbpslow   vddslow   vddslow   sg13_lv_pmos w=4u   l=4u ng=1 m=1

cpramp    pramp     0         10f
cpheld    pheld     0         10f
cpslow    pslow     0         10f

* ------------------------------------------------------------------
* Zero-current state of the held reference
* ------------------------------------------------------------------

* The held copy starts from the .ic below, and bench clamps keep VBN,
* DRAIN1 and SENSE at 0 V until 5 us. The clamps are needed because uic
* leaves the model's inner nodes inconsistent, and their first transient
* alone can kick the loop on. Every other node starts at 0 V under uic,
* which is the true start of both ramped copies.
.ic v(supheld)={vdd} v(vddheld)={vdd} v(vbpheld)={vdd} v(vbnheld)=0
+   v(xheld.drain1)=0 v(xheld.gate2)=0 v(xheld.pull)={vdd} v(xheld.sense)=0

vclamp    clamp     0         pwl(0 {vdd} 5u {vdd} 5.01u 0)
rclamp    clamp     clampgate 1k
xclamp1   vbnheld        clampgate 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xclamp2   xheld.drain1   clampgate 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xclamp3   xheld.sense    clampgate 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1

.save i(vpramp) i(vpheld) i(vpslow) v(vddslow)

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------

.control
set num_threads=1
* Steps of at most 1 us; the step control takes finer ones wherever
* the loop moves. 0.1 us moved the settling figures by 0.3% at ten
* times the run time.
tran 0.1u 10.06m 0 1u uic

* Settling is the last entry into the 1% band around the value at the end
* of the run. A copy that never starts keeps the preset 10 ms, and so does
* one whose measure fails.
let stop     = 10.06m
let floor    = 20n
let never    = 10m

let iramp    = i(vpramp)
let iheld    = i(vpheld)
let islow    = i(vpslow)
let vslowsup = v(vddslow)

meas tran rampfinal find iramp    at=10.06m
meas tran heldfinal find iheld    at=10.06m
meas tran slowfinal find islow    at=10.06m
meas tran vddfinal  find vslowsup at=10.06m

let rampset = never
let heldset = never
let slowset = never
let slow99  = 0
let release = 5u

let ramperr = abs(iramp/rampfinal - 1)
let helderr = abs(iheld/heldfinal - 1)
let slowerr = abs(islow/slowfinal - 1)
let vdd99   = 0.99*vddfinal

meas tran rampset when ramperr=0.01  cross=last
meas tran heldset when helderr=0.01  cross=last
meas tran slowset when slowerr=0.01  cross=last
meas tran slow99  when vslowsup=vdd99 cross=1

if rampfinal < floor
  let rampset = never
end
if heldfinal < floor
  let heldset = never
end
if slowfinal < floor
  let slowset = never
end

* Zero when the current is already in band as VDDA reaches 99%
let slowafter = slowset - slow99
if slowafter < 0
  let slowafter = 0
end

let settle_us      = rampset*1e6
let held_settle_us = (heldset - release)*1e6
let slow_settle_us = slowafter*1e6
let final_na       = rampfinal*1e9
echo "settle_us = $&settle_us"
echo "held_settle_us = $&held_settle_us"
echo "slow_settle_us = $&slow_settle_us"
echo "final_na = $&final_na"
.endc

.end
