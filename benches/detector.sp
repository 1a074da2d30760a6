Discrat threshold detector testbench
* ------------------------------------------------------------------
* detector.sp   Detector trip voltage, slope delay and current
* ------------------------------------------------------------------

.param cx       = 11.79p
.param cpin     = 0.5p
.param tdisch   = 5u
.param trelease = 80u
.param ikick    = 0
.param tkick    = 200u

* Tight truncation error control, because the delay steps by a few
* nanoseconds between ramps with the default trtol.
.option trtol=1

* ------------------------------------------------------------------
* Supplies, reference, mirror and switch
* ------------------------------------------------------------------
* The reference, the mirror and the switch have their own supply so
* that i(vdda) is the detector alone.
vdda    vdda  0  {vdd}
vss     vss   0  0
vbias   vbias 0  {vdd}

xref    vbias vss vbp vbn discrat_iref
xmirror vbias vss vbp vbn msense discrat_mirror
vimeas  msense sense 0
xswitch vbias vss disch mode test sense cx cref cchk discrat_switch
xarray  cref  cchk vss discrat_caparray
vmode   mode  0  0
vtest   test  0  0

* ------------------------------------------------------------------
* Sense node
* ------------------------------------------------------------------
* The pin load is lumped into the bench capacitor on CX. The kick
* source pulls SENSE back under the trip voltage once, after the first
* crossing, to show that PULSE stays low.
csense  cx    0      {cx + cpin}
ikick   sense 0      pwl(0 0 {tkick} 0 {tkick + 10n} {ikick} {tkick + 2u} {ikick} {tkick + 2.01u} 0)

* ------------------------------------------------------------------
* Discharge drive and output load
* ------------------------------------------------------------------
vdisch  dischs 0     pwl(0 {vdd} {tdisch} {vdd} {tdisch + 1n} 0 {trelease} 0 {trelease + 1n} {vdd})
rdisch  dischs disch 1k

xdut    vdda vss vbp vbn sense disch pulse discrat_detector

* Kit cell input and wire
cpulse  pulse 0      10f

.control
set num_threads=1
save v(vdda) v(sense) v(pulse) v(disch) v(xdut.starve) i(vdda) i(vimeas)

* Mirror current with SENSE held at ground
op
let imirror = i(vimeas)
let top     = 0.75 * v(vdda)
setplot const
let iramp = op1.imirror
let vstop = op1.top

* ------------------------------------------------------------------
* Five ramps, slowest first
* ------------------------------------------------------------------
let caps    = vector(5)
let caps[0] = 11.79e-12
let caps[1] = 7.82e-12
let caps[2] = 8.8125e-12
let caps[3] = 9.805e-12
let caps[4] = 10.7975e-12
let delays  = vector(5)
let cpin    = 0.5e-12
let tdf     = 5e-6
let vth     = 0
let cin     = 0
let idd     = 0
let tmiddle = 0
let tcmiddle = 0
let c       = 0
let trel    = 0
let tstop   = 0
let tk      = 0
let valid   = 1

let k = 0
while k lt 5
  * DISCH rises once SENSE would reach three quarters of the supply,
  * well above the trip voltage at every corner. Near the top the mirror
  * leaves saturation and SENSE ramps slower, which only delays the end.
  let c     = caps[k]
  let trel  = tdf + (c + cpin) * vstop / iramp
  let tstop = trel + 1e-6
  alterparam cx = $&c
  alterparam trelease = $&trel
  reset
  tran 20n $&tstop

  let half = v(vdda)[0] / 2
  if k eq 0
    let vtrip = -1
    meas tran vtrip find v(sense) when v(xdut.starve)=$&half fall=1
    let vth = vtrip
    let t1 = -1
    meas tran t1 when v(sense)=0.01 rise=1
    let t2 = -1
    meas tran t2 when v(sense)=$&vth rise=1
    let cin = iramp * (t2 - t1) / (vth - 0.01) - (c + cpin)
    let valid = valid & (vtrip gt 0) & (t1 gt 0) & (t2 gt t1)
  end

  let tcross = -1
  meas tran tcross when v(sense)=$&vth rise=1
  let tfall = -1
  meas tran tfall when v(pulse)=$&half fall=1
  let delays[k] = tfall - tcross
  let valid = valid & (tcross gt 0) & (tfall gt 0)

  * The current window closes 50 ns after PULSE falls, the latency
  * with which the controller raises DISCH again.
  if k eq 3
    let tmiddle = tfall
    let tcmiddle = tcross
    let tend = tfall + 50e-9
    let qdd = 1
    meas tran qdd integ i(vdda) from=1e-6 to=$&tend
    let idd = -qdd / (tend - 1e-6)
    let valid = valid & (qdd lt 0)
  end
  let k = k + 1
end

* ------------------------------------------------------------------
* Double crossing at the middle capacitance
* ------------------------------------------------------------------
* The kick starts 200 ns after both PULSE has fallen and SENSE has
* passed the trip voltage, which come in either order. SENSE gets 18 us
* to climb back, because at 85 C the off switches on SENSE take about a
* fifth of the mirror current.
let c     = caps[3]
let tk    = max(tmiddle, tcmiddle) + 200e-9
let trel  = tk + 20e-6
let tstop = trel + 2e-6
alterparam cx = $&c
alterparam tkick = $&tk
alterparam ikick = 300e-9
alterparam trelease = $&trel
reset
tran 20n $&tstop

let half   = v(vdda)[0] / 2
let trise  = -1
meas tran trise when v(pulse)=$&half rise=1
let tfirst = -1
meas tran tfirst when v(pulse)=$&half fall=1
let vfirst = -1
meas tran vfirst find v(sense) at=$&tfirst
let tearly = trise + 50e-9
let tlate  = tfirst - 50e-9
let tafter = tfirst + 50e-9
let tlast  = trel + 1.5e-6
let tk1    = tk + 500e-9
let tk2    = tk + 2e-6
meas tran pulse_before max v(pulse)       from=0        to=$&tdf
meas tran pulse_during min v(pulse)       from=$&tearly to=$&tlate
meas tran pulse_after  max v(pulse)       from=$&tafter to=$&tlast
meas tran starve_back  max v(xdut.starve) from=$&tk1    to=$&tk2
meas tran starve_again min v(xdut.starve) from=$&tk2    to=$&trel

let ok_rise  = (trise gt tdf) & (trise lt tdf + 100e-9)
* PULSE must fall with SENSE at the trip voltage, within 20 mV
let ok_fall  = abs(vfirst - vth) lt 0.02
let ok_hold  = (pulse_before lt half) & (pulse_during gt half) & (pulse_after lt half)
let ok_kick  = (starve_back gt half) & (starve_again lt half)
let pulse_ok = ok_rise & ok_fall & ok_hold & ok_kick

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let td7    = delays[1] * 1e9
let td8    = delays[2] * 1e9
let td9    = delays[3] * 1e9
let td10   = delays[4] * 1e9
let td11   = delays[0] * 1e9
let bend   = td9 - (td7 + td11) / 2
let bendpc = 100 * abs(bend) / 16000
let cinff  = cin * 1e15
let iddua  = idd * 1e6

* Figures are withheld when any measurement failed, because a failed
* meas keeps its sentinel and would pass for a number.
if valid eq 1
  echo "vth_v = $&vth"
  echo "td7_ns = $&td7"
  echo "td8_ns = $&td8"
  echo "td9_ns = $&td9"
  echo "td10_ns = $&td10"
  echo "td11_ns = $&td11"
  echo "bend_ns = $&bend"
  echo "bend_pct = $&bendpc"
  echo "cin_ff = $&cinff"
  echo "idd_ua = $&iddua"
else
  echo "detector: a measurement failed, figures withheld"
end
echo "pulse_ok = $&pulse_ok"
.endc

.end
