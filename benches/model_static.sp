Discrat model block runs: current, capacitance and trip voltage
* ------------------------------------------------------------------
* model_static.sp   SENSE driven by a fixture source in each mode
* ------------------------------------------------------------------
* The model bench puts the corner's header, the cells and the core's
* wire loads under the title line, and writes every waveform into the
* run's folder for the measurement procedures.

.param supply = {vdd}
.include $ROOT/benches/model_blocks.sp

* ------------------------------------------------------------------
* Fixture sources
* ------------------------------------------------------------------
* vsense drives SENSE. Each capacitor net has a follower that either
* holds it at VSS, as its ground switch does, or guards it at V(SENSE)
* when its mode is selected, so that the two sources split the charge
* into SENSE's own and the net's own.
.param follow_cx   = 0
.param follow_cref = 0
.param follow_cchk = 0
.param vlow   = 0
.param vhigh  = @TOP@
.param tstart = 100n
.param tramp  = 10u

vsense  sense 0 pwl(0 {vlow} {tstart} {vlow} {tstart + tramp} {vhigh})
egcx    cx    0 sense 0 {follow_cx}
egcref  cref  0 sense 0 {follow_cref}
egcchk  cchk  0 sense 0 {follow_cchk}

.control
set wr_singlescale
set wr_vecnames
save sense pulse disch half vsense#branch vmmir#branch egcx#branch egcref#branch egcchk#branch vmref#branch vmchk#branch

* ------------------------------------------------------------------
* Current and capacitance in each mode, DISCH low
* ------------------------------------------------------------------
* Modes 1, 2 and 3 select CX, CREF and CCHK.
alterparam dischlow = 1
foreach selected 1 2 3
  alterparam follow_cx = 0
  alterparam follow_cref = 0
  alterparam follow_cchk = 0
  alterparam mode = 0
  alterparam testpin = 0
  if $selected = 1
    alterparam follow_cx = 1
  end
  if $selected = 2
    alterparam follow_cref = 1
    alterparam mode = 1
  end
  if $selected = 3
    alterparam follow_cchk = 1
    alterparam testpin = 1
  end
  reset
  dc vsense 0 @TOP@ 0.01
  wrdata current_{$selected}.txt i(vsense) vmmir#branch egcx#branch egcref#branch egcchk#branch
  destroy all

  * Two ramps, so that the charge of the DC current can be removed
  foreach rate @RATES@
    let duration = @TOP@ / $rate
    let stepsize = duration / 1000
    let finish = duration + 100e-9
    alterparam tramp = $&duration
    reset
    tran $&stepsize $&finish
    wrdata ramp_{$selected}_{$rate}.txt v(sense) i(vsense) egcx#branch egcref#branch egcchk#branch vmref#branch vmchk#branch
    destroy all
  end
end

* ------------------------------------------------------------------
* Trip voltage from a slow ramp, transducer selected
* ------------------------------------------------------------------
* SENSE sits at 0.2 V while DISCH clears the latch, then ramps at
* @SLOW@ V/s to @TOP@ V, above the trip voltage at every corner. A step
* of 0.05 mV bounds the error, because the latch flips within one step.
alterparam dischlow = 0
alterparam release = 2u
alterparam follow_cx = 1
alterparam follow_cref = 0
alterparam follow_cchk = 0
alterparam mode = 0
alterparam testpin = 0
alterparam vlow = 0.2
alterparam tstart = 3u
let duration = (@TOP@ - 0.2) / @SLOW@
let stepsize = 0.05e-3 / @SLOW@
let finish = duration + 3e-6
alterparam tramp = $&duration
reset
stop when time > 3u when v(pulse) < 0.3
tran 10n $&finish 0 $&stepsize
wrdata threshold.txt v(sense) v(pulse) v(disch) v(half)
destroy all
.endc

.end
