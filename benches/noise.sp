Discrat noise estimate of the charging current and the detector
* ------------------------------------------------------------------
* noise.sp   Current and detector noise spectra for jitter
* ------------------------------------------------------------------

.param cx = 7.82p

* KLU stops .noise, so the solver is pinned to Sparse
.option sparse

* ------------------------------------------------------------------
* Core leaves and wire loads, as in discrat_core
* ------------------------------------------------------------------
* The leaves are placed here rather than through discrat_core so that
* the measuring sources can reach CREF and VBN.
xiref     vdda 0 vbp vbn                            discrat_iref
xmirror   vdda 0 vbp_mirror vbn_mirror sense        discrat_mirror
xswitch   vdda 0 disch mode test sense cx cref cchk discrat_switch
xdetector vdda 0 vbp_detector vbn_detector sense disch pulse discrat_detector
xarray    cref cchk 0                               discrat_caparray

xwsense  sense 0 cparasitic c=13.3f
xwvbp    vbp   0 cparasitic c=29.2f
xwvbn    vbn   0 cparasitic c=28.9f
xwdisch  disch 0 cparasitic c=3.6f
xwmode   mode  0 cparasitic c=0.7f
xwtest   test  0 cparasitic c=0.7f
xwcx     cx    0 cparasitic c=2.4f
xwpulse  pulse 0 cparasitic c=2.2f
xwcref   cref  0 cparasitic c=0.3f
xwcchk   cchk  0 cparasitic c=0.7f

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* DISCH and TEST are held low and MODE selects CX. The control section
* raises MODE once, to read the capacitance of the CREF pulse.
vdda    vdda     0 {vdd}
vddd    vddd     0 {vddd}
vdisch  disch_in 0 {vddd}
rdisch  disch_in disch_n 1k
vmode   mode_in  0 {vddd}
rmode   mode_in  mode_n  1k
vtest   test_in  0 {vddd}
rtest   test_in  test_n  1k
xidisch disch disch_n vddd 0 sg13g2_inv_1
ximode  mode  mode_n  vddd 0 sg13g2_inv_1
xitest  test  test_n  vddd 0 sg13g2_inv_1

xload   pulse_load pulse vddd 0 sg13g2_buf_1
cload   pulse_load 0 5f

* ------------------------------------------------------------------
* Transducer and measuring fixtures
* ------------------------------------------------------------------
* vholdx and vholdr hold the far side of the selected capacitor, so the
* switch stays between the source and SENSE and its noise is counted.
* The current of vholdx is read through a unit transresistance (readx).
* iresistor injects at VBN for the transfer of the resistor's noise.
cpad      cx     0 0.5p
rbond     cx     bond 0.2
lbond     bond   sensor 2n
csensor   sensor 0 {cx}

vholdx    cx     0 dc 0 ac 1 pwl(0 0 1 0)
vholdr    cref   0 dc 0 ac 0
hreadx    readx  0 vholdx 1
iresistor 0      vbn dc 0 ac 0

* ------------------------------------------------------------------
* Bias noise variants
* ------------------------------------------------------------------
* quiet = 0 is the bench. quiet = 1 feeds the detector, and quiet = 2
* the mirror as well, through noiseless filters of a 1e-6 Hz corner, so
* that the reference's noise reaches neither. A twin of each quieted
* block stays on VBP and VBN, so the reference keeps its load. They are
* measuring runs for the attribution of the noise and never judge the
* design.
.param quiet   = 0
.param variant = {quiet}
.if (variant == 0)
vbpd      vbp_detector vbp    0
vbnd      vbn_detector vbn    0
vbpm      vbp_mirror   vbp    0
vbnm      vbn_mirror   vbn    0
.elseif (variant == 1)
rbpd      vbp_detector vbp    1meg noisy=0
cbpd      vbp_detector 0      1
rbnd      vbn_detector vbn    1meg noisy=0
cbnd      vbn_detector 0      1
xtwind    vdda 0 vbp vbn sense disch twin_pulse     discrat_detector
vbpm      vbp_mirror   vbp    0
vbnm      vbn_mirror   vbn    0
.else
rbpd      vbp_detector vbp    1meg noisy=0
cbpd      vbp_detector 0      1
rbnd      vbn_detector vbn    1meg noisy=0
cbnd      vbn_detector 0      1
xtwind    vdda 0 vbp vbn sense disch twin_pulse     discrat_detector
rbpm      vbp_mirror   vbp    1meg noisy=0
cbpm      vbp_mirror   0      1
rbnm      vbn_mirror   vbn    1meg noisy=0
cbnm      vbn_mirror   0      1
xtwinm    vdda 0 vbp vbn twin_sink                  discrat_mirror
vtwinm    twin_sink    0      0.3
.endif

* ------------------------------------------------------------------
* Resistor noise check
* ------------------------------------------------------------------
* One rppd segment of the reference against an ideal resistor that is
* set to its value after the operating point.
xsegment  segment  0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
isegment  0 segment  dc 0 ac 0
rideal    ideal    0 50k
iideal    0 ideal    dc 0 ac 0
vvalue    value    0 10m
xvalue    value    0 0 rppd w=0.5e-6 l=100e-6 m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------
* Resistor check
* ------------------------------------------------------------------
* Scalars pass between analyses as shell variables, because each
* analysis opens a plot of its own.
op
set supply  = "$&v(vdda)"
let segment = 10m / abs(i(vvalue))
set segment = "$&segment"
alter rideal = $segment
noise v(segment) isegment dec 1 100k 1meg
setplot previous
let density = onoise_spectrum[1]
set rppd_density = "$&density"
noise v(ideal) iideal dec 1 100k 1meg
setplot previous
let density = onoise_spectrum[1]
set ideal_density = "$&density"

* ------------------------------------------------------------------
* Trip voltage
* ------------------------------------------------------------------
* DC trip of the starved inverter at the CX pin, where its output
* crosses half the supply. A coarse sweep is refined by a fine one, and
* the loop stands in for meas so that no unlabelled figure reaches the
* log.
set trip  = -1
set start = 0
set top   = $supply
set step  = 2m
repeat 2
  dc vholdx $start $top $step
  let half   = $supply / 2
  let output = v(xdetector.starve)
  let sweep  = v(cx)
  let count  = length(output)
  let trip   = -1
  let k = 1
  while k lt count
    if trip lt 0
      if output[k - 1] ge half
        if output[k] lt half
          let fraction = (output[k - 1] - half) / (output[k - 1] - output[k])
          let trip = sweep[k - 1] + fraction * (sweep[k] - sweep[k - 1])
        end
      end
    end
    let k = k + 1
  end
  set trip  = "$&trip"
  let start = trip - 4m
  let top   = trip + 4m
  set start = "$&start"
  set top   = "$&top"
  set step  = 20u
end

* ------------------------------------------------------------------
* Current and capacitance, CX selected
* ------------------------------------------------------------------
let middle = $trip / 2
let high   = 0.9 * $trip
set middle = "$&middle"
set high   = "$&high"
alter vholdx = $middle
op
let current = abs(i(vholdx))
set current = "$&current"
ac lin 1 10k 10k
let capacitance = abs(imag(i(vholdx))) / (2 * pi * 10k)
set capacitance_cx = "$&capacitance"

* ------------------------------------------------------------------
* Current and capacitance, CREF selected
* ------------------------------------------------------------------
alter vmode  = 0
alter vholdx = 0
alter vholdr = $middle
alter vholdx acmag = 0
alter vholdr acmag = 1
op
let current = abs(i(vholdr))
set current_reference = "$&current"
ac lin 1 10k 10k
let capacitance = abs(imag(i(vholdr))) / (2 * pi * 10k)
set capacitance_reference = "$&capacitance"

alter vmode  = $supply
alter vholdr = 0
alter vholdx = $middle

* ------------------------------------------------------------------
* Output current noise, mid-ramp and near the trip voltage
* ------------------------------------------------------------------
* Spectra start at 0.1 Hz, so a single pulse carries the flicker of ten
* seconds, and end far above the reference's loop bandwidth.
noise v(readx) iresistor dec 20 0.1 1g
setplot previous
wrdata current_middle.txt onoise_spectrum inoise_spectrum

alter vholdx = $high
noise v(readx) iresistor dec 20 0.1 1g
setplot previous
wrdata current_high.txt onoise_spectrum inoise_spectrum

* ------------------------------------------------------------------
* Detector noise at its trip point
* ------------------------------------------------------------------
alter vholdx = $trip
op
set starve = "$&v(xdetector.starve)"
noise v(xdetector.starve) vholdx dec 20 0.1 1g
setplot previous
wrdata detector.txt onoise_spectrum inoise_spectrum

* ------------------------------------------------------------------
* Detector gain on the ramps
* ------------------------------------------------------------------
* SENSE runs through the trip at the slope of each pulse, and the gain
* on the ramp is the fall of starve over the rise of SENSE while starve
* passes from 60% to 40% of the supply. A first stage whose pole is slow against its
* time in the linear region gains less on a ramp than at DC, and the
* estimate then refers its noise through the ramp gain. starve falls
* once through the ramp, so the points above a level count the steps to
* it; a gain of -1 marks a ramp with no clean fall.
let parasitic    = $capacitance_cx - 7.82e-12
let slope_cref   = $current_reference / $capacitance_reference
let slope_cx782  = $current / $capacitance_cx
let slope_cx1179 = $current / (11.79e-12 + parasitic)
let ramp_start   = $trip - 50m
let ramp_end     = $trip + 50m
let half_supply  = $supply / 2
set slopes      = ( $&slope_cref $&slope_cx782 $&slope_cx1179 )
set ramp_start  = "$&ramp_start"
set ramp_end    = "$&ramp_end"
set half_supply = "$&half_supply"
set gains       = ( )
foreach slope $slopes
  let ramp_time = 100m / $slope
  let ramp_step = ramp_time / 4000
  set ramp_time = "$&ramp_time"
  set ramp_step = "$&ramp_step"
  alter @vholdx[pwl] = [ 0 $ramp_start $ramp_time $ramp_end ]
  tran $ramp_step $ramp_time
  let output = v(xdetector.starve)
  let input  = v(sense)
  let upper  = floor(mean(output gt 0.6 * $supply) * length(output))
  let lower  = floor(mean(output gt 0.4 * $supply) * length(output))
  let gain   = -1
  if upper gt 0
    if lower lt length(output)
      if lower gt upper
        let gain = (output[upper] - output[lower]) / (input[lower] - input[upper])
      end
    end
  end
  set gains = ( $gains $&gain )
end

* ------------------------------------------------------------------
* Operating point for the post script
* ------------------------------------------------------------------
echo "supply = $supply"                                > operating.txt
echo "trip = $trip"                                   >> operating.txt
echo "starve = $starve"                               >> operating.txt
echo "current = $current"                             >> operating.txt
echo "current_reference = $current_reference"         >> operating.txt
echo "capacitance_cx = $capacitance_cx"               >> operating.txt
echo "capacitance_reference = $capacitance_reference" >> operating.txt
echo "cx_bench = 7.82e-12"                            >> operating.txt
echo "segment = $segment"                             >> operating.txt
echo "rppd_density = $rppd_density"                   >> operating.txt
echo "ideal_density = $ideal_density"                 >> operating.txt
echo "gain_ramp_cref = $gains[1]"                     >> operating.txt
echo "gain_ramp_cx782 = $gains[2]"                    >> operating.txt
echo "gain_ramp_cx1179 = $gains[3]"                   >> operating.txt
.endc

.end
