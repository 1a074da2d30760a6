Discrat whole-circuit conversion with the controller in d_cosim
* ------------------------------------------------------------------
* conversion.sp   Power-up, lock-out and one two-pulse conversion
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
vstart start_in 0 pwl(0 0 31u 0 31.001u {vddd} 31.101u {vddd} 31.102u 0)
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

actrl [dclk drst dstart dtest dpulse] [ddisch dmode dtestsel ddone derror
+  dnx15 dnx14 dnx13 dnx12 dnx11 dnx10 dnx9 dnx8 dnx7 dnx6 dnx5 dnx4 dnx3 dnx2 dnx1 dnx0
+  dnr15 dnr14 dnr13 dnr12 dnr11 dnr10 dnr9 dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/discrat_ctrl_cosim.vvp"]

adrive [ddisch dmode dtestsel] [disch_l mode_l testsel_l] todrive
.model todrive dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)

* Flags and counts, read as levels of 0 and 1 V
aflags [ddone derror] [done error] toread
acount [dnx15 dnx14 dnx13 dnx12 dnx11 dnx10 dnx9 dnx8 dnx7 dnx6 dnx5 dnx4 dnx3 dnx2 dnx1 dnx0
+       dnr15 dnr14 dnr13 dnr12 dnr11 dnr10 dnr9 dnr8 dnr7 dnr6 dnr5 dnr4 dnr3 dnr2 dnr1 dnr0]
+      [nx15 nx14 nx13 nx12 nx11 nx10 nx9 nx8 nx7 nx6 nx5 nx4 nx3 nx2 nx1 nx0
+       nr15 nr14 nr13 nr12 nr11 nr10 nr9 nr8 nr7 nr6 nr5 nr4 nr3 nr2 nr1 nr0] toread
.model toread dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)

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

.save v(start) v(disch) v(mode) v(testc) v(pulse) v(done) v(error) v(half)
+ v(cx) v(xcore.cchk) v(xcore.sense) v(cxval) i(vdda)
+ v(nx15) v(nx14) v(nx13) v(nx12) v(nx11) v(nx10) v(nx9) v(nx8)
+ v(nx7) v(nx6) v(nx5) v(nx4) v(nx3) v(nx2) v(nx1) v(nx0)
+ v(nr15) v(nr14) v(nr13) v(nr12) v(nr11) v(nr10) v(nr9) v(nr8)
+ v(nr7) v(nr6) v(nr5) v(nr4) v(nr3) v(nr2) v(nr1) v(nr0)

.control
stop when v(done) > 0.9
tran 2n 250u
let last = length(time) - 1
let threshold = v(half)[0]

* Flags and counts at DONE
let done_flag = v(done)[last] gt 0.5
let error_flag = v(error)[last] gt 0.5
let nx = (v(nx0)[last] gt 0.5)*1 + (v(nx1)[last] gt 0.5)*2 + (v(nx2)[last] gt 0.5)*4 + (v(nx3)[last] gt 0.5)*8
let nx = nx + (v(nx4)[last] gt 0.5)*16 + (v(nx5)[last] gt 0.5)*32 + (v(nx6)[last] gt 0.5)*64 + (v(nx7)[last] gt 0.5)*128
let nx = nx + (v(nx8)[last] gt 0.5)*256 + (v(nx9)[last] gt 0.5)*512 + (v(nx10)[last] gt 0.5)*1024 + (v(nx11)[last] gt 0.5)*2048
let nx = nx + (v(nx12)[last] gt 0.5)*4096 + (v(nx13)[last] gt 0.5)*8192 + (v(nx14)[last] gt 0.5)*16384 + (v(nx15)[last] gt 0.5)*32768
let nref = (v(nr0)[last] gt 0.5)*1 + (v(nr1)[last] gt 0.5)*2 + (v(nr2)[last] gt 0.5)*4 + (v(nr3)[last] gt 0.5)*8
let nref = nref + (v(nr4)[last] gt 0.5)*16 + (v(nr5)[last] gt 0.5)*32 + (v(nr6)[last] gt 0.5)*64 + (v(nr7)[last] gt 0.5)*128
let nref = nref + (v(nr8)[last] gt 0.5)*256 + (v(nr9)[last] gt 0.5)*512 + (v(nr10)[last] gt 0.5)*1024 + (v(nr11)[last] gt 0.5)*2048
let nref = nref + (v(nr12)[last] gt 0.5)*4096 + (v(nr13)[last] gt 0.5)*8192 + (v(nr14)[last] gt 0.5)*16384 + (v(nr15)[last] gt 0.5)*32768
echo "done_flag = $&done_flag"
echo "error_flag = $&error_flag"
echo "nx = $&nx"
echo "nref = $&nref"

* Conversion time and analog current, START to DONE
meas tran t_start when v(start)=threshold rise=1
meas tran t_done when v(done)=0.5 rise=1
let conversion_us = (t_done - t_start) * 1e6
meas tran i_mean avg i(vdda) from=t_start to=t_done
let current_ua = -i_mean * 1e6
echo "conversion_us = $&conversion_us"
echo "current_ua = $&current_ua"

if error_flag < 0.5
  * Pulse widths at the PULSE pin
  meas tran tx_rise when v(pulse)=threshold rise=1
  meas tran tx_fall when v(pulse)=threshold fall=1
  meas tran tr_rise when v(pulse)=threshold rise=2
  meas tran tr_fall when v(pulse)=threshold fall=2
  let tx_us = (tx_fall - tx_rise) * 1e6
  let tref_us = (tr_fall - tr_rise) * 1e6
  let cx_pf = v(cxval)[0]
  echo "tx_us = $&tx_us"
  echo "tref_us = $&tref_us"
  echo "cx_pf = $&cx_pf"

  * Unselected capacitors when the reference pulse is released
  meas tran v_cx_release find v(cx) when v(disch)=threshold fall=2
  meas tran v_cchk_release find v(xcore.cchk) when v(disch)=threshold fall=2
  let vcx_release_mv = 1000 * abs(v_cx_release)
  let vcchk_release_mv = 1000 * abs(v_cchk_release)
  echo "vcx_release_mv = $&vcx_release_mv"
  echo "vcchk_release_mv = $&vcchk_release_mv"
end
.endc

.end
