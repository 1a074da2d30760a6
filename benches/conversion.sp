Discrat whole-circuit conversion with the controller in d_cosim
* ------------------------------------------------------------------
* conversion.sp   Power-up, lock-out and two two-pulse conversions
* ------------------------------------------------------------------

.param cx      = 11.79p
.param short   = 0
.param testpin = 0
.param vddd    = 1.2

.include $ROOT/spice/discrat_core.spice

* ------------------------------------------------------------------
* Supplies, ramped over 10 us
* ------------------------------------------------------------------
vdda   vdda_in  0 pwl(0 0 10u {vdd})
rdda   vdda_in  vdda 1
vddd   vddd_in  0 pwl(0 0 10u {vddd})
rddd   vddd_in  vddd 1
vhalf  half     0 {vddd/2}
vcxval cxval    0 {cx*1e12}

* ------------------------------------------------------------------
* Clock, reset, start and test pin
* ------------------------------------------------------------------
* The 100 MHz clock reaches only the controller, so it is made in the
* event domain. An analog source cost about 36 time points a cycle.
vclkctl clk_control 0 0
aclock  clk_control dclk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[100meg 100meg] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p)

vrst   rst_in   0 pwl(0 0 10u 0 10.001u {vddd})
rrst   rst_in   rst_n 1k
* The first conversion follows the lock-out; the second finds the bias
* settled. It starts after the slowest corner's first DONE (about 179 us
* at slow), because a START while the controller is busy is ignored.
vstart start_in 0 pwl(0 0 31u 0 31.001u {vddd} 31.101u {vddd} 31.102u 0
+ 184u 0 184.001u {vddd} 184.101u {vddd} 184.102u 0)
rstart start_in start 1k
vtest  test_in  0 {testpin*vddd}
rtest  test_in  test 1k
crst   rst_n 0 2f
cstart start 0 2f
ctest  test  0 2f

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------
aadc [rst_n start test pulse_d] [drst dstart dtest dpulse] tologic
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* The outputs leave 10 ns after the clock edge that sets them, one step
* of the run at most. With d_cosim's 1 ns an output cut back a step that
* SPICE had already taken past it, and the retried step landed behind
* Icarus ("time reversal"), which voids the run.
actrl [dclk drst dstart dtest dpulse] [ddisch dmode dtestsel ddone] controller
.model controller d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/rtl/discrat_ctrl_cosim.vvp"]

adrive [ddisch dmode dtestsel] [disch_l mode_l testsel_l] todrive
.model todrive dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* DONE as a level of 0 and 1 V, for the end of the run
aflags [ddone] [done] toread
.model toread dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* ------------------------------------------------------------------
* Kit buffers between the controller and the core, on VDDD
* ------------------------------------------------------------------
xbdisch disch  disch_l   vddd 0 sg13g2_buf_1
xbmode  mode   mode_l    vddd 0 sg13g2_buf_1
xbtest  testc  testsel_l vddd 0 sg13g2_buf_1
xbpulse pulse_d pulse    vddd 0 sg13g2_buf_1
cpulse  pulse_d 0 5f

* ------------------------------------------------------------------
* Core and transducer behind its pin
* ------------------------------------------------------------------
xcore  vdda 0 disch mode testc cx pulse discrat_core

cpad   cx     0 0.5p
rbond  cx     bond 0.2
lbond  bond   sensor 2n
csense sensor 0 {cx}

* Pin faults for the error runs: 1 ties the pin to VDDA, 2 to VSS
rtovdd cx vdda {short == 1 ? 1 : 1e15}
rtovss cx 0    {short == 2 ? 1 : 1e15}

.save v(start) v(disch) v(mode) v(testc) v(pulse) v(done) v(half)
+ v(cx) v(xcore.cchk) v(xcore.sense) v(xcore.vbp) v(cxval) i(vdda)

.control
* The step is held to one clock period, the counter's own resolution:
* the pulse edges between points are interpolated, and a 2 ns step
* moved the widths by 1 ns and no count. The run stops as the second
* DONE falls, after the controller has printed its counts; 340 us is
* past the second DONE at every corner (about 330 us at slow), so a run
* without it ends there and its measures fail.
stop when v(done) > 0.5
tran 10n 340u
delete all
stop when v(done) < 0.5
resume
delete all
stop when v(done) > 0.5
resume
delete all
stop when v(done) < 0.5
resume
let threshold = v(half)[0]

* Counts and flags of each conversion are printed by the controller at DONE

* First conversion: time and analog current, START to DONE
meas tran t_start when v(start)=threshold rise=1
meas tran t_done when v(done)=0.5 rise=1
let conversion_us = (t_done - t_start) * 1e6
meas tran i_mean avg i(vdda) from=t_start to=t_done
let current_ua = -i_mean * 1e6
echo "conversion_us = $&conversion_us"
echo "current_ua = $&current_ua"

* Pulse widths at the PULSE pin, both conversions
meas tran first_tx_rise when v(pulse)=threshold rise=1
meas tran first_tx_fall when v(pulse)=threshold fall=1
meas tran first_tr_rise when v(pulse)=threshold rise=2
meas tran first_tr_fall when v(pulse)=threshold fall=2
meas tran tx_rise when v(pulse)=threshold rise=3
meas tran tx_fall when v(pulse)=threshold fall=3
meas tran tr_rise when v(pulse)=threshold rise=4
meas tran tr_fall when v(pulse)=threshold fall=4
let first_tx_us = (first_tx_fall - first_tx_rise) * 1e6
let first_tref_us = (first_tr_fall - first_tr_rise) * 1e6
let tx_us = (tx_fall - tx_rise) * 1e6
let tref_us = (tr_fall - tr_rise) * 1e6
let cx_pf = v(cxval)[0]
echo "first_tx_us = $&first_tx_us"
echo "first_tref_us = $&first_tref_us"
echo "tx_us = $&tx_us"
echo "tref_us = $&tref_us"
echo "cx_pf = $&cx_pf"

* Largest swing of VBP between release and crossing, over the four pulses
let vbp_change_mv = 0
let vbp = v(xcore.vbp)
let edge = 1
while edge le 4
  meas tran t_release when v(disch)=threshold fall=$&edge
  meas tran t_crossing when v(pulse)=threshold fall=$&edge
  meas tran vbp_high max vbp from=t_release to=t_crossing
  meas tran vbp_low min vbp from=t_release to=t_crossing
  let swing = 1000 * (vbp_high - vbp_low)
  if swing gt vbp_change_mv
    let vbp_change_mv = swing
  end
  let edge = edge + 1
end
echo "vbp_change_mv = $&vbp_change_mv"

* Unselected capacitors when the reference pulse is released
meas tran v_cx_release find v(cx) when v(disch)=threshold fall=2
meas tran v_cchk_release find v(xcore.cchk) when v(disch)=threshold fall=2
let vcx_release_mv = 1000 * abs(v_cx_release)
let vcchk_release_mv = 1000 * abs(v_cchk_release)
echo "vcx_release_mv = $&vcx_release_mv"
echo "vcchk_release_mv = $&vcchk_release_mv"

* Waveforms for the datasheet's conversion plot
wrdata conversion_wave.txt v(xcore.sense) v(pulse) v(disch) v(mode)
.endc

.end
