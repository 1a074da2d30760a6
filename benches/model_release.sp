Discrat model block runs: detector on the mirror's own ramp
* ------------------------------------------------------------------
* model_release.sp   Release and real ramps at five capacitances
* ------------------------------------------------------------------
* The mirror charges the transducer through the switch, as in the
* detector testbench, so SENSE slows as the detector draws its charge.

.param supply = {vdd}
.include $ROOT/benches/model_blocks.sp

* Transducer behind its bond wire
rbond   cx     bond 0.2
lbond   bond   sensor 2n
csensor sensor 0 {cx}

.control
set wr_singlescale
set wr_vecnames
save sense pulse disch half

let run = 0
foreach capacitance @CAPACITANCES@
  let run = run + 1
  alterparam cx = $capacitance
  reset
  stop when time > 6u when v(pulse) < 0.3
  * Steps of at most 10 ns, because the latch flips within one step
  * and a 50 ns step moves the falling edge by about 2 ns.
  tran 50n 200u 0 10n
  wrdata release_{$&run}.txt v(sense) v(pulse) v(disch) v(half)
  destroy all
end
.endc

.end
