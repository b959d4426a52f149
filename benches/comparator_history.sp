rufsar comparator history on floating top plates: first decision after a long reset and decisions after a forced high or low one

.param enable = 1
.param vfirst = 0
.param vforce = 30m
.param vlater = 0

* supplies and references
vdd vdd 0 {vdd}
vcmsrc vcmpin 0 {vcm}
rcm vcmpin vcm 10
ccm vcm 0 10n

* Timing in 62.5 ns cycles. The strobe of cycle 0 ends at the precharge start, the top
* plates are released at the end of cycle 4 and strobed in cycles 6, 7 and 8, so that the
* first decision follows 344 ns of reset and the later ones 31 ns. The bottom plates
* move at the start of each of those cycles: to vfirst, to the forcing vforce, to vlater.
vfirst_window first_window 0 pwl(0 0 375n 0 376n 1 437.5n 1 438.5n 0)
vforce_window force_window 0 pwl(0 0 437.5n 0 438.5n 1 500n 1 501n 0)
vlater_window later_window 0 pwl(0 0 500n 0 501n 1)
bbp bp 0 v={vcm} + 0.5*({vfirst}*v(first_window) + {vforce}*v(force_window) + {vlater}*v(later_window))
bbn bn 0 v={vcm} - 0.5*({vfirst}*v(first_window) + {vforce}*v(force_window) + {vlater}*v(later_window))
rbp bp bot_p 100
rbn bn bot_n 100
xdac top_p top_n bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p
+ bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n bot_n 0 rufsar_cdac
cw_top_p top_p 0 15f
cw_top_n top_n 0 15f

* top-plate switches to vcm, buffered as in the sampler, released at the end of cycle 4
vtop_vcm top_vcm 0 pwl(0 {vdd} 312.8n {vdd} 313n 0)
xri_n reset_b top_vcm 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xri_p reset_b top_vcm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb_n reset reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp top_p reset vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn top_n reset vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe = strobe_enable & ~clk from the controller's bridge: 200 ps edges, 300 ps late
vstrobe strobe 0 pwl(0 0 31.55n 0 31.75n {vdd*enable} 62.8n {vdd*enable} 63n 0
+ 406.55n 0 406.75n {vdd*enable} 437.8n {vdd*enable} 438n 0
+ 469.05n 0 469.25n {vdd*enable} 500.3n {vdd*enable} 500.5n 0
+ 531.55n 0 531.75n {vdd*enable} 562.8n {vdd*enable} 563n 0)

xdut vdd 0 top_p top_n strobe dec decb rufsar_comparator

* controller input as load
xldn dec_b dec 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlbn decb_b decb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp decb_b decb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
* One thread a run: OpenMP's helper threads spin on a shared machine
set num_threads=1
set nodes = ( xdut.clkb xdut.clk xdut.tail xdut.dip xdut.din xdut.ltail xdut.outp xdut.outn xdut.pfell xdut.nfell xdut.nkeep xdut.pkeep xdut.hold dec decb )
save vdd top_p top_n strobe $nodes

* Vectors made before the first run outlive every run's plot.
let excursion = 0
let complete = 1
let gain = 0
let first = vector(2)
let later = vector(2)
let forced = vector(2)
let forced[0] = 30m
let forced[1] = -30m
let index = 0
let force = 0
let fmid = 0
let lmid = 0
let flow = 0
let fhigh = 0
let llow = 0
let lhigh = 0

* Gain from the bottom plates to the comparator inputs, with the strobe held low
alterparam enable = 0
alterparam vfirst = 20m
reset
tran 25p 420n 0 100p
meas tran before_p find v(top_p) at=374n
meas tran before_n find v(top_n) at=374n
meas tran after_p find v(top_p) at=405n
meas tran after_n find v(top_n) at=405n
let gain = (after_p - after_n - before_p + before_n)/20m
alterparam enable = 1

* Binary search over vfirst and vlater together, one run a step, for each forced sign.
* Each decision is read just before the clock edge that ends its strobe.
while index < 2
  let force = forced[index]
  alterparam vforce = $&force
  let flow = -8m
  let fhigh = 8m
  let llow = -8m
  let lhigh = 8m
  repeat 13
    let fmid = (flow + fhigh)/2
    let lmid = (llow + lhigh)/2
    alterparam vfirst = $&fmid
    alterparam vlater = $&lmid
    reset
    tran 25p 564n 0 100p
    let last = length(time) - 1
    let half = v(vdd)[last]/2
    if time[last] < 563.9n
      let complete = 0
    end
    meas tran first_dec find v(dec) at=437.5n
    meas tran forced_dec find v(dec) at=500n
    meas tran later_dec find v(dec) at=562.5n
    if forced_dec*force < half*force
      let complete = 0
    end
    if first_dec > half
      let fhigh = fmid
    else
      let flow = fmid
    end
    if later_dec > half
      let lhigh = lmid
    else
      let llow = lmid
    end

    * largest excursion beyond the rails of any comparator node in this run
    foreach node $nodes
      let above = vecmax(v($node)) - v(vdd)[last]
      let below = -vecmin(v($node))
      if above > excursion
        let excursion = above
      end
      if below > excursion
        let excursion = below
      end
    end
  end
  let first[index] = gain*(flow + fhigh)/2
  let later[index] = gain*(llow + lhigh)/2
  let index = index + 1
end

* A trip point at either end of the range was not found.
let first_mv = 1e3*(first[0] + first[1])/2
let after_high_mv = 1e3*later[0]
let after_low_mv = 1e3*later[1]
let limit = 1e3*gain*7.9m
if complete = 0
  echo "a run did not finish or a forced decision did not take its sign"
else
  if abs(first_mv) < limit & abs(after_high_mv) < limit & abs(after_low_mv) < limit
    let memory_mv = abs(after_high_mv - after_low_mv)
    let first_shift_mv = abs(first_mv - after_high_mv)
    if abs(first_mv - after_low_mv) > first_shift_mv
      let first_shift_mv = abs(first_mv - after_low_mv)
    end
    let history_mv = memory_mv
    if first_shift_mv > history_mv
      let history_mv = first_shift_mv
    end
    let excursion_v = excursion
    print gain
    print first_mv
    print after_high_mv
    print after_low_mv
    print memory_mv
    print first_shift_mv
    print history_mv
    print excursion_v
  end
end
.endc

.end
