Discrat ratio linearity over the transducer range
* ------------------------------------------------------------------
* linearity.sp   Five transducer pulses and one reference pulse
* ------------------------------------------------------------------

.param supply = {vdd}
.include $ROOT/benches/fixture.spice

.save v(disch) v(pulse) v(half)

.control
set run_cx   = ( 7.82p 8.8125p 9.805p 10.7975p 11.79p 10p )
set run_mode = ( 0 0 0 0 0 1 )
.include $ROOT/benches/pulses.ctl
.endc

.end
