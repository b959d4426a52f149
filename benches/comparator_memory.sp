rufsar comparator decision memory, trip point after a forced '+' and after a forced '-'

.param vd = 0
.param vforce = 20m

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcmpin 0 {vcm}
rcm vcmpin vcm 10
ccm vcm 0 10n

* inputs through the array
* The top plates float as in a conversion, held at vcm only for the operating point.
* The bottom plates step to vforce before strobe 2 and to vd right after it.
vstep step 0 pwl(0 0 43n 0 44n 1 104.5n 1 105.5n 2)
bbp bp 0 v={vcm} + 0.5*({vforce}*min(v(step), 2 - v(step)) + {vd}*max(v(step) - 1, 0))
bbn bn 0 v={vcm} - 0.5*({vforce}*min(v(step), 2 - v(step)) + {vd}*max(v(step) - 1, 0))
rbp bp bot_p 100
rbn bn bot_n 100
rtp top_p vcm 1g
rtn top_n vcm 1g
xcp top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
xcn top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93

vstrobe strobe 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)

xdut vdd 0 top_p top_n strobe dec decb rufsar_comparator

* controller input as load
xldn dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
* binary search over vd for each forced sign, one run of three strobes a step
* Strobe 1 only clears the state left by the operating point.
let trip = vector(2)
let forced = vector(2)
let forced[0] = 20m
let forced[1] = -20m
let index = 0
while index < 2
  let force = forced[index]
  alterparam vforce = $&force
  let low = -8m
  let high = 8m
  let above = 1
  let below = -1
  let settled = 1
  repeat 10
    let middle = (low + high)/2
    alterparam vd = $&middle
    reset

    * Keep the 25 ps step. With the converter bench's 5 ns step and trtol of 7, the trip
    * point moves by up to 3.6 mV with the forced sign, which is integration error.
    tran 25p 170n
    let last = length(time) - 1
    let half = v(vdd)[last]/2

    * A step counts only if the run finished and strobe 2 followed the forced sign.
    if time[last] < 169n
      let settled = 0
    end
    meas tran forced_dec find v(dec) at=100n
    if forced_dec*force < half*force
      let settled = 0
    end

    * The trip point is read on the top plates just before strobe 3, since the comparator's
    * input capacitance takes about 3 % of the bottom-plate step.
    meas tran input find v(top_p) at=135.5n
    meas tran input_n find v(top_n) at=135.5n
    if v(dec)[last] > half
      let high = middle
      let above = input - input_n
    else
      let low = middle
      let below = input - input_n
    end
  end
  if settled = 0
    echo "a step at vforce = $&force failed or did not take the forced sign"
    let trip[index] = 1
  else
    let trip[index] = (above + below)/2
  end
  let index = index + 1
end

* A result at either end of the range means no trip point was found.
let after_plus_mv = 1e3*trip[0]
let after_minus_mv = 1e3*trip[1]
if abs(after_plus_mv) < 7.9 & abs(after_minus_mv) < 7.9
  let memory_mv = abs(after_plus_mv - after_minus_mv)
  let offset_mv = (after_plus_mv + after_minus_mv)/2
  print after_plus_mv
  print after_minus_mv
  print memory_mv
  print offset_mv
end
.endc

.end
