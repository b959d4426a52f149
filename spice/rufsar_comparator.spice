* rufsar_comparator: PMOS-input double-tail comparator with an output latch
.subckt rufsar_comparator vdd vss inp inn strobe dec decb

* strobe buffer
xsbn1 clkb strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and reset gates, edges under 0.2 ns
xsbp1 clkb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges
xsbn2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch tail inverter
xsbp2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges

* preamplifier
* Every reset drives tail, dip and din to vss, and the pair's wells sit on vdd, so each
* decision starts from one state whatever the reset length or the last decision.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near a switch, keeps the pair's source close to its well at ss_cold
xtrs tail clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the tail within a few ns of reset
xinp dip inp tail vdd sky130_fd_pr__pfet_01v8 w=46 l=0.35 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 16 um2 for about 1.5 mV of the 1.9 mV offset sigma, short l for low |Vt| at ss_cold
xinn din inn tail vdd sky130_fd_pr__pfet_01v8 w=46 l=0.35 ad=13.34 as=13.34 pd=92.58 ps=92.58
xrsp dip clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, to keep the turn-off kick on dip low
xrsn din clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch
* The integrating nodes hold both outputs at vdd through their own PMOS during reset and
* release them as they rise. The latch tail is driven in both phases, so no node floats.
xltn ltail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, so that the strobe edge cannot pump the latch tail
xltp ltail clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpup outp dip vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2, and four times the cross-coupled nfets so the latch waits for dip and din to near 1 V
xpun outn din vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration speed
xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnp outp outn ltail vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weaker than the held pull-up, so the outputs stay high until dip and din rise
xlnn outn outp ltail vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output detectors
* A strong nfet puts the threshold well below the latch's metastable level, so an output
* counts as fallen only once the latch has resolved. Both outputs see the same load.
xfpn pfell outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold
xfpp pfell outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold
xfnn nfell outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnp nfell outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn nkeep nfell vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkp nkeep nfell vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkn pkeep pfell vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the load of nfell
xpkp pkeep pfell vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
* Transparent while the strobe is high, so dec follows nfell and an unresolved decision
* reads as dec low at the next clock edge. It closes two gate delays after the strobe
* falls, well before the reset outputs reach the detectors, and holds the decision
* through the clock edge and the reset phase. No stacked devices, so no floating node.
xtin_n hold clk nkeep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtin_p hold clkb nkeep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtfb_n hold clkb decb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, only holds
xtfb_p hold clk decb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, only holds
xdn dec hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input
xdp dec hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the controller input
xdbn decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdbp decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rufsar_comparator
