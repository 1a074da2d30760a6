Discrat model check: transistor core at the top of the range
* ------------------------------------------------------------------
* model_core.sp   Transducer at 11.79 pF and reference pulse
* ------------------------------------------------------------------

.param supply = {vdd}
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save pulse disch half

* The transducer pulse, then the reference (MODE high)
let run = 0
foreach mode 0 1
  let run = run + 1
  alterparam cx = 11.79p
  alterparam mode = $mode
  reset
  stop when time > 13u when v(pulse) < 0.3
  * Steps of at most 10 ns, because the latch flips within one step
  * and a 50 ns step moves the falling edge by about 2 ns.
  tran 50n 200u 0 10n
  wrdata core_{$&run}.txt v(pulse) v(disch) v(half)
  destroy all
end
.endc

.end
