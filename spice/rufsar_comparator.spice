* rufsar_comparator: PMOS-input double-tail comparator with a NAND SR latch
.subckt rufsar_comparator vdd vss inp inn strobe dec decb

* strobe buffer
xsbn1 clkb strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and reset gates, edges under 0.2 ns
xsbp1 clkb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges
xsbn2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two latch reset gates
xsbp2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges

* preamplifier
* The pair's bodies sit on the tail: with them on vdd the body effect leaves the pair
* almost off at ss_cold, where a 0.6 V gate gives at most 1.1 V of source-gate drive.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near a switch at ss_cold, holds the tt peak to about 100 uA
xinp dip inp tail tail sky130_fd_pr__pfet_01v8 w=46 l=0.35 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 16 um2 for 2.1 mV offset sigma, short l for low |Vt| at ss_cold
xinn din inn tail tail sky130_fd_pr__pfet_01v8 w=46 l=0.35 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ as xinp
xrsp dip clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, to keep the turn-off kick on dip low
xrsn din clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xrsp

* latch
xrop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets outp well within the low strobe phase
xron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xrop
xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration speed, 0.1 mV offset at the input
xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xlpp
xlnp outp outn footp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 mV offset at the input
xlnn outn outp footn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xlnp
* Long gates on the latch inputs: the latch trips only once dip and din reach about 1 V,
* where the preamplifier gain is near 7 rather than 3, and 4 um2 keeps their mismatch low.
xdrp footp dip vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 mV offset at the input
xdrn footn din vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdrp

* latch output buffers
* The SR latch loads its two inputs differently in each state. Hung on the latch directly,
* it pulled 0.6 mV decisions toward the held one, so each side gets its own two inverters.
xbpn1 outp_b outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on outp
xbpp1 outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on outp
xbpn2 resetb outp_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one NAND input
xbpp2 resetb outp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND input
xbnn1 outn_b outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbpn1
xbnp1 outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbpp1
xbnn2 setb outn_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbpn2
xbnp2 setb outn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbpp2

* SR latch
xsp1 dec setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input
xsp2 dec decb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input
xsn1 dec setb stackp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, as strong as the pfet
xsn2 stackp decb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, as strong as the pfet
xsp3 decb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp1
xsp4 decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsp2
xsn3 decb resetb stackn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn1
xsn4 stackn dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsn2

.ends rufsar_comparator
