rufsar comparator input offset by binary search

.param vd = 0

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcmpin 0 {vcm}
rcm vcmpin vcm 10
ccm vcm 0 10n

* inputs through the array
vip ip 0 {vcm + vd/2}
vin in 0 {vcm - vd/2}
rip ip top_p 100
rin in top_n 100
xcp top_p vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
xcn top_n vcm sky130_fd_pr__cap_mim_m3_1 w=25.93 l=25.93
cw_top_p top_p 0 15f
cw_top_n top_n 0 15f

* strobe from the controller's bridge, 200 ps edges
vstrobe strobe 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)

xdut vdd 0 top_p top_n strobe dec decb rufsar_comparator

* controller input as load
xldn dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
* binary search over vd, one strobe a step, dec read from the SR latch after it
let low = -20m
let high = 20m
repeat 12
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 20p 55n
  let last = length(time) - 1
  if v(dec)[last] > v(vdd)[last]/2
    let high = middle
  else
    let low = middle
  end
end

* A result at either end of the range means no trip point was found.
let offset_mv = 1e3*(low + high)/2
if abs(offset_mv) < 19.9
  print offset_mv
end
.endc

.end
