Discrat model block runs: detector on ideal ramps
* ------------------------------------------------------------------
* model_ramps.sp   Detector delay from fixture ramps at five slopes
* ------------------------------------------------------------------
* SENSE is held 0.1 V under the trip voltage while DISCH clears the
* latch, then ramps at the slope that the mirror gives each
* capacitance. The transducer net is guarded at V(SENSE).

.param supply = {vdd}
.include $ROOT/benches/model_blocks.sp

.param vlow   = 0.3
.param vhigh  = @TOP@
.param tstart = 3u
.param tramp  = 40u

vsense  sense 0 pwl(0 {vlow} {tstart} {vlow} {tstart + tramp} {vhigh})
egcx    cx    0 sense 0 1
egcref  cref  0 sense 0 0
egcchk  cchk  0 sense 0 0

.control
set wr_singlescale
set wr_vecnames
save sense pulse disch half

alterparam release = 2u
alterparam vlow = @START@
let run = 0
foreach rate @RATES@
  let run = run + 1
  let duration = (@TOP@ - @START@) / $rate
  let stepsize = 0.05e-3 / $rate
  let finish = duration + 3e-6
  alterparam tramp = $&duration
  reset
  stop when time > 3u when v(pulse) < 0.3
  tran 10n $&finish 0 $&stepsize
  wrdata ramp_{$&run}.txt v(sense) v(pulse) v(disch) v(half)
  destroy all
end
.endc

.end
