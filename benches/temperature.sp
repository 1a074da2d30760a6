Discrat ratio at 10 pF across the temperature range
* ------------------------------------------------------------------
* temperature.sp   Transducer and reference pulses at three temperatures
* ------------------------------------------------------------------

.param supply = {vdd}
.include $ROOT/benches/fixture.spice

.save v(disch) v(pulse) v(half)

.control
set run_cx   = ( 10p 10p 10p 10p 10p 10p )
set run_mode = ( 0 1 0 1 0 1 )
set run_temp = ( -20 -20 27 27 85 85 )
.include $ROOT/benches/pulses.ctl
.endc

.end
