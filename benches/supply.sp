Discrat ratio at 10 pF across the supply range
* ------------------------------------------------------------------
* supply.sp   Transducer and reference pulses at three supplies
* ------------------------------------------------------------------

.param supply = 1.2
.include $ROOT/benches/fixture.spice

.save v(disch) v(pulse) v(half)

.control
set run_cx     = ( 10p 10p 10p 10p 10p 10p )
set run_mode   = ( 0 1 0 1 0 1 )
set run_supply = ( 1.08 1.08 1.2 1.2 1.32 1.32 )
.include $ROOT/benches/pulses.ctl
.endc

.end
