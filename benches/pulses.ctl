* ------------------------------------------------------------------
* pulses.ctl   One pulse for each entry of run_cx, widths in us
* ------------------------------------------------------------------
* Included inside a deck's .control after it sets run_cx and run_mode,
* and optionally run_supply and run_temp, all of equal length. The
* temperature is set after the reset, which restores the deck's own.

let run = 0
foreach capacitance $run_cx
  let run = run + 1
  alterparam cx = $capacitance
  alterparam mode = $run_mode[$&run]
  if $?run_supply
    alterparam supply = $run_supply[$&run]
  end
  reset
  if $?run_temp
    option temp = $run_temp[$&run]
  end
  delete all
  stop when time > 13u when v(pulse) < 0.3
  tran 50n 150u
  let threshold = v(half)[0]
  meas tran rise when v(pulse)=threshold rise=1
  meas tran fall when v(pulse)=threshold fall=1
  let width = (fall - rise) * 1e6
  echo "width$&run = $&width"
  destroy all
end
