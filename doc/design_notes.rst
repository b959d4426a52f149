Design notes
============

Each failure met while building rufsar, with its cause and its fix.

Sampler
-------

A delay inverter glitched below ground.
   A long-channel inverter used as the delay for the boost-cap discharge let the fast
   track edge couple into its small load and drove ``hold_late`` 0.5 V below ground. It
   is now a minimum inverter loaded with a 55 fF MIM capacitor.

The switch saw 1.86 V of Vgs at the start of tracking.
   The gate boosted within 0.3 ns while the top plate still held the previous sample. A
   weak input device (``xin``, W = 0.42 um, L = 0.5 um) now lifts the cap bottom over
   about 1 ns, so the top plate keeps up with the gate.

The input dipped by 10 to 20 mV at the sampling instant.
   The boost capacitor drew its charge through the 100 ohm source while the gate was
   discharging. The weak ``xin`` limits that current, and a separate ``kick`` inverter
   opens the boost PMOS before the gate discharges. SFDR rose from 75 to 78 dB to
   about 81 dB.

The boost-cap pair was dragged to -0.3 V.
   With a weak ``xin`` the pair floats, and charge sharing at turn-on pulled it down. The
   cap bottom is now held until the boost PMOS has connected, and a 100 fF MIM from the
   cap bottom to ground anchors the pair.

The cap top rose 1.92 V above the gate at turn-off.
   The gate fell faster than the cap top. ``kick`` now falls before ``track``, and the
   devices that catch the cap top (``xchg``, W = 4 um) and discharge the gate (``xoff``,
   W = 5 um) were widened.

``xoff`` saw 1.87 V at ss_cold.
   Its gate sits on vdd, so it conducts only once ``track`` is a threshold below vdd,
   and with a boost of 0.9 vdd the gate at the top of the input range is then more than
   vdd above ``track``. The boost was cut to about 0.8 vdd (55 fF boost capacitor) and
   the main switch widened to W = 8 um to keep Ron between 110 and 190 ohm at ss_cold.

The bench first read C_top as 120 fF at ss_cold.
   It took C_T from the wrong kit parameters and left the floating top plates without an
   operating point for its AC probe. C_T now comes from the MIM model's own parameters,
   and the top plates are biased through 1 Gohm for the operating point only.

The sampler bench took 6 minutes 50 seconds.
   The drivers' 900 transistors loading the array make each time point about 20 times
   slower. KLU, reltol = 2e-4, a 50 ns step limit while holding and a one-period start-up
   bring a run under 5 minutes. At reltol = 3e-4 the device-voltage peaks read several
   percent high, so we kept 2e-4.

The sampler's devices saw up to 3 % more than vdd.
   Every inverter overshoots its rail while its input edge couples through Cgd and the
   device that holds the rail is still fully on. With the controller's 200 ps edges a
   short run at tt read 33 mV above vdd on ``hold``, 41 mV on ``kick`` at the sampling
   edge and 28 mV on ``pass_gate`` at the start of tracking, so xsk_n, xsl_n, xkick and
   xfol saw up to 1.841 V (ratio 1.023). Slower or more heavily loaded edges only shrink
   the overshoot, and the first stage's gate sees the controller's full swing, so a
   20 uV undershoot of ``hold`` already put xsi_n's Vgd over vdd. The buffers, the
   bootstrap and its discharge path now run between ``vss_high`` and ``vdd_low``, each
   about 0.1 V inside the rails, from a divider of two long MOS devices around a
   2.4 uA bleed (a pfet to vdd, an nfet to vss, about 45 kohm each, decoupled by MIM
   capacitors). The stages whose inputs swing rail to rail (xsi, xri) and ``kick`` pull
   down to ``vss_high``, while ``track`` and ``hold_late`` still reach vss so that the
   switches and xdis stay fully off. Short runs of steps between 0.025 and 1.175 V read
   0.965 at tt, 0.994 at ss_cold and 0.967 at ff_hot, and the whole sampler bench reads
   0.987 at ss_cold (xsl_n, 1.678 V) and 0.969 at ff_hot. The boost falls with
   ``vdd_low``, and Ron at ss_cold is now 127 to 254 ohm over 0 to 1.2 V (limit 300).

``kick`` went 117 mV below ground at ss_cold.
   The falling ``hold`` coupled into ``kick`` at the start of tracking while xsk_n was
   turning off, and xsl_n then saw ``hold_late`` at ``vdd_low`` against a gate below
   ground (ratio 1.012). xsk_n now pulls ``kick`` to ``vss_high``, which also keeps xpu
   and xkick well within their ratings.

xoff comes within 1 % of vdd at ss_cold.
   xoff conducts once ``track`` is a threshold below its gate, so its channel sees the
   boosted gate less ``vdd_low`` - Vt. With its gate on ``vdd_low`` that is 0.994 vdd
   with 1.175 V at the input. A boost capacitor of 49 fF instead of 55 fF gave 0.987 but
   Ron of 272 ohm at 1.2 V, too close to the limit and to the SFDR budget, so the boost
   stayed. xoff's gate can't go back on vdd, because ``track`` undershoots ground by
   13 mV at ss_cold.

A 20 um bleed nfet failed the model check at ss_cold.
   The kit's bin for a 0.42/20 um nfet gives a negative Pclm at ss, and ngspice stops.
   The bleed is two 0.42/8 um nfets in series.

The top-plate reset left up to 12.7 mV after bit 9's swap at ss_cold.
   The edge that ends bit 9's p sub-measurement raises top_vcm and, at once, moves C_p9
   from vref to ground and C_n8 to C_n0 from ground to vref. That kicks top_n about 0.5 V
   above vcm and top_p 0.3 V below. A plate below vcm is the reset switch's source and
   comes back at once. A plate above vcm has vcm as the source, with 0.6 V of body bias,
   and with the gate on ``vdd_low`` (1.58 V at ss_cold) the switch had about 40 mV of
   overdrive, which the kit's mismatch took away in part of the samples. The
   ``top_reset`` bench, run at ss_cold over 20 samples, left more than 0.5 mV at the
   release in 6 of them (12.68 mV in sample 18, then 8.17, 5.10, 2.46, 1.70 and
   0.60 mV). In sample 18 top_n rose to 0.51 V above vcm and slewed back at 2 to
   3 mV/ns. Five estimation decisions read the rest as part of m_n,9, so E_9 moves by a
   quarter of it in LSB, and 12.7 mV (about 6 LSB at the top plates) is about 1.4 LSB.
   The last stage of the reset buffer now swings vss to vdd. Its two cascodes, gated by
   ``vdd_low`` and ``vss_high``, keep every Vds and Vgd within vdd while ``reset``
   overshoots to 1.74 V at its falling edge. The switches then have about 150 mV of
   overdrive at ss_cold. Over the same 20 samples top_n peaks 0.27 to 0.39 V above vcm,
   because the switch already conducts during the kick, and in the nominal run it is
   within 1 mV of vcm 62 ns after the swap. The worst release reads 4.4 uV, and the reset
   stage's largest device voltage is 0.985 vdd. An operating point of the switch at
   ss_cold, with 20 mV across it, gives 0.944 V of threshold and 2.1 uA from vdd_low
   against 6.1 uA from vdd.

The strobes made the sampler bench ten times slower.
   Eleven strobes a conversion need about 80 time points each, a thousand a conversion
   against a hundred before, and each point costs 20 to 25 ms with the drivers' 900
   transistors. Device bypass (``bypass=1``) halves the time of a point and left the
   device-voltage peaks within 1e-5, and reltol 5e-4 with gear integration saved only
   a further 12 % while reading the peaks 0.3 % low, so we kept reltol 2e-4. A run still
   takes 31 to 44 minutes on a loaded core (ff_cold is the slowest), and the first runs hit
   the bench's 20-minute limit.

Comparator
----------

The latch fired before the preamplifier had integrated.
   The first latch drove PMOS pull-ups from the integrating nodes against a clocked
   NMOS tail. The tail won as soon as the strobe rose and the fight drew about
   270 uA. We changed to a current latch: NMOS devices driven by the integrating
   nodes sit under the cross-coupled NMOS, and clocked PMOS devices reset the
   outputs, so neither phase has a current path.

The SR latch's state biased the decision.
   With the NAND gates loading the latch outputs directly, the load depended on the
   held state and a +0.6 mV input came out wrong. Two minimum inverters on each side
   now give both outputs the same load.

The input pair was nearly off at ss_cold.
   The pfet_01v8 threshold is about 1.0 V at tt and 1.2 V at ss_cold, against at most
   1.1 V of drive from a 0.6 V gate at 1.7 V, and the body effect of bodies on vdd made
   it worse. The pair's bodies were first put on the tail and its length set to 0.35 um,
   which brought the ss_cold decision to 5.6 ns. That made the trip point depend on the
   comparator's history (see below), and the bodies are back on vdd.

The latch dominated the offset.
   With W = 2 um, L = 0.5 um latch inputs the preamplifier's gain at the trip point
   was only about 3.3, so the latch added about 1.5 mV sigma at the input. With
   L = 2 um the latch trips near 1 V on the integrating nodes (gain about 7), its share
   falls to about 0.3 mV, and the pair could shrink from 20 to 16 um2.

The trip point on floating top plates depended on the comparator's history.
   With the pair's wells on the tail and the tail left floating in reset, the tail
   drifted down through the pair for as long as the reset lasted, and each strobe swung
   tail and wells by about 0.9 V against the top plates. At ff_hot, sample 1, bit 9's p
   and n sub-measurements saw trip points more than 1.35 mV apart. The wells now sit on
   vdd, a reset nfet (``xtrs``) empties the tail in every reset, and the integrating nodes
   and the latch tail are driven in both phases, so every decision starts from one state.
   A low-threshold pair was not an option for the headroom, because the kit gives
   pfet_01v8_lvt 10.9 mV um of threshold mismatch against 5.9 for pfet_01v8, which would
   need four times the gate area. A 2/0.3 um tail switch with the source close to vdd is
   enough at ss_cold (7.0 ns at 0.6 mV).

The latch feet were pumped above vdd.
   The foot nodes between the cross-coupled nfets and the integrating-node nfets floated
   while the strobe rose and reached 3.4 to 3.9 V at ff_hot. The latch is now the usual
   double-tail second stage turned over: a pfet driven by each integrating node holds its
   output at vdd in reset, in parallel with the cross-coupled pfet, and the cross-coupled
   nfets sit on a latch tail driven by an inverter. The pull-ups (4/1 um) must beat the
   cross-coupled nfets, or the latch fires on its own offset as soon as the strobe rises.
   With 1/0.5 um nfets on a 2/0.15 um tail switch it did (outputs at 0.2 V 0.7 ns after
   the strobe at tt), and 0.5/1 um nfets wait for dip and din to rise.

The pull-ups set the offset when the latch fired early.
   With 4/1 um pull-ups against the 0.5/1 um nfets the latch fired once dip and din
   reached 0.2 to 0.3 V, where the preamplifier's gain is only about 3, and the offset
   sigma over 30 samples at tt was 2.9 mV. The pull-ups are now 8/0.5 um, the same gate
   area at four times the strength, so the latch waits until dip and din reach 0.75 to
   1.05 V. The sigma fell to 1.9 mV and the ss_cold decision at 0.6 mV rose from 5.5 to
   7.0 ns.

A slow latch-tail pull-up let the strobe pump the latch tail to 2.17 V.
   A 0.42/1 um pfet, meant to raise the latch tail only after the outputs, left the node
   so weakly held that the clock edge coupled it 0.47 V above vdd at ss_cold. The latch
   tail inverter is now 1/0.15 um on both sides, and the long cross-coupled nfets set
   the latch current.

The NAND SR latch's stack nodes went 0.31 V below ground.
   A stack node floats whenever its lower nfet turns off, and the falling gate then
   couples it below ground. With both NAND inputs switching, either order of the stack
   had a sequence that did it (ss_cold, a low decision after a high one). The SR latch is
   replaced by a transmission-gate latch, transparent while the strobe is high and
   holding while it is low, which has no stacked devices. It also gives an unresolved
   decision a defined value: dec follows the nfell detector, whose threshold sits well
   below the latch's metastable level, so a latch that has not resolved by the clock
   edge hands the controller dec low.

Drivers
-------

The Vcm transmission gate's PMOS does almost nothing at 0.6 V.
   It is 6.6 Mohm um at tt and fully off at ss_cold, so the NMOS sets the Vcm path
   (3.6 kohm um at ss_cold) and is sized for it. The PMOS helps only while a plate
   returns from Vref.

The Vref PMOS was too weak with its well on vdd.
   The body effect put it at 26 kohm um at ss_cold. With its well on vref it is
   14.6 kohm um, and 8 um is enough for bit 9.

A Vref current pulse on a direct hi-to-lo change looked like shoot-through.
   The gate waveforms show the Vref PMOS off before the ground NMOS turns on. The
   10 uA pulse is the plate's swing coupling into vref through the off PMOS's drain
   junction and overlap, and it nets to about 0 fC. The settling bench reports the
   Vref charge over that change instead of the peak current.

The first settling run took 7.7 minutes.
   A 10 ps input edge forced 30,000 time points. At 50 ps the settling time moved by
   0.02 ns and the run takes under 2 minutes.

Controller
----------

The controller runs on the 16 MHz clock and has two register groups. The conversion group
(step counter, phase, the eleven decisions, the driver selects, sample, top_vcm, the strobe
enable, the correction accumulator, code, code_raw and valid) works in every conversion.
The calibration group (error codes, the residue sum, repeat and bit counters, the offset
and its sum, and the copy of cal_avg) only works during the error-code phase. Its clock
passes a latch-based gate whose enable is ~cal_done | ~rst_n, so the group is frozen from
the edge that raises cal_done until the next reset, and a reset of a single edge still
reaches it. cal_avg is copied into the group at every edge with rst_n low.

After reset we measure the errors first, bit 9 down to bit 4, K sub-measurements of the p
array and then K of the n array, 10 cycles each. Each bit's code is stored one edge after
its last n sub-measurement, and the codes shift up a chain of six registers, so no index
into a register file is built. The top plates are then held at vcm for 16 cycles, and K
offset conversions of 16 cycles follow. They use the same serial correction as every later
conversion, so OS is the plain mean of K corrected values. cal_done rises at the edge that
writes OS, 151 edges after the first one with rst_n high at K = 1 and 2,191 at K = 16.

The correction is accumulated one MSB a cycle. At the edges that end cycles 4 to 9 the
accumulator adds E_i when the decision just taken is 1 and subtracts it when it is 0, so
the path from dec to any register passes one adder. Cycle 15 adds the raw value, the
accumulator and -OS, and code, code_raw and valid are registered at its end, one cycle
later than in the first controller. The accumulator and the result registers sit behind
gates of their own that open only in cycles 4 to 9 and in cycle 15 (and in reset), and the
operands of the cycle-15 adder are held at zero in the other cycles, so nothing switches
between the events that use it.

The strobe is strobe_enable & ~clk. Its gate is a clock gate on ~clk, whose latch is
transparent while clk is high and closed while the strobe may be high, so a late enable
can't glitch it. Every gate is the kit's sky130_fd_sc_hd__dlclkp in synthesis and a latch
with an AND gate in simulation, and the flow times each enable as a clock-gating check.

The controller took 773 uW, 37 times the analog part.
   In the first controller the 287 calibration flip-flops were clocked in every cycle for
   ever, a multiplier formed each E_i times its count of ones from operands that the
   free-running step counter selected, and a 4-bit index into error codes 4 to 9 built
   two extra words of flip-flops with no reset. The offset conversions now come after the
   error measurements and use the serial correction, so no multiplier is left, and the
   calibration group is gated off after cal_done. With those two gates only the routed
   netlist read 204.8 uW, over the 200 uW budget, so the accumulator and the result
   registers got gates of their own inside the conversion group. The flow's routed netlist
   read 198.1 uW at 1 MS/s in 2,942 cells, and 199.2 uW in 2,925 cells (20,516 um2) in the
   clean-clone CI run at a99b8e6, against 773 uW in 5,185 cells.

A change of cal_avg during the error-code phase mixed two values of K.
   The first controller read cal_avg in every cycle. Changed from 1 to 0 at 20 us, it gave
   E_6 to E_4 of 255, -129 and -64 in 1/32 LSB against -1, -1 and 0, and cal_overrange
   stayed low. The copy in the calibration group fixes K from reset to reset. The
   controller bench changes cal_avg from 1 to 0 and from 0 to 3 in the middle of the
   phase and expects the codes of the first value, and it resets for one edge after
   cal_done with a new cal_avg and expects the new K and new codes.

The offset conversion read up to 1.5 LSB below the shorted input at ss_cold.
   With the offset conversions moved behind the error measurements, the clean-clone CI
   run read offset_after of 2.5 LSB in ss_cold sample 3 (OS -1.25 LSB, where the first
   controller had +1.25) and 0.5 LSB more negative OS in sample 2, while every error code
   and every DC code was unchanged. Saving the top plates showed the cause. At the end of
   the last n sub-measurement every bottom plate returns to vcm at once, which kicks both
   top plates from 0.6 V to about 1.14 V. The top-plate switches, with 0.6 V of body bias
   at ss_cold, slew back for about 120 ns, and the two sides slew unequally, so the
   difference reaches -113 mV before it settles with about 25 ns. After the four precharge
   cycles of the offset conversion 2.7 mV was left, and the first decision saw -2.05 mV,
   enough to flip b9 against the comparator's own offset. Within one side a
   sub-measurement's precharge moves C_i and the lower capacitors in opposite directions,
   so its kick is far smaller, but the swap from one side to the other is not (Sampler,
   the top-plate reset). The controller now holds the top plates at vcm for one more conversion time (16 cycles)
   before the first offset conversion.

The new order moved a few decisions that sit at their trip points.
   Against the first controller, ss_cold sample 1 read E_7 of -5/32 against -1/32 LSB
   (one 0.5 LSB estimation step of one sub-measurement), and two of its DC conversions
   read one half-LSB step higher in their last decision, so its six points sat 0.83 LSB
   off the line against 0.39 to 0.47 LSB over the ss_cold samples before. In sample 2 the
   shorted and the offset conversion both read 0.5 LSB lower, and in the nominal ss_cold
   run the shorted conversion, whose first decision sees exactly 0 V, read one half-LSB
   step higher. Every error code stayed within 0.33 LSB of its reference. The model draws
   its seeded noise on other decisions now that the offset conversions come last, so each
   seed's SNDR moved by a few tenths of a dB (worst 58.83 dB at tt, against 58.84 at
   ff_hot before).

Two checks of the controller bench failed while printing equal values.
   Twice a comparison of a stored error code with its expected value reported a mismatch
   whose message printed the same value on both sides ("E_6 stored as -11/32, want
   -11/32"). Taking the hierarchical value into a variable before comparing it cleared
   both. We did not find the cause in Icarus.

Controller in ngspice
---------------------

The whole-ADC transient crawled after the first microsecond.
   ngspice's Icarus shim hangs once a bit above bit 12 of a 45-bit output port
   changes (seen with a walking one on a bare counter). The d_cosim shell now has
   ports of at most 16 bits, which map in order, MSB first, to the deck's node lists.

The controller's registers stayed unknown under an asynchronous reset.
   rst_n starts low in the deck, so Icarus never sees a falling edge and an
   asynchronous reset is never applied. The controller resets synchronously, with
   the clock running during reset.

The comparator seemed to remember its last decision, and ss_cold read 6 LSB of INL.
   In the whole-ADC runs with the kit's mismatch, decisions at the same settled input
   went either way, as if the trip point moved by about 1.5 mV with the earlier
   decisions, so the error codes came out up to 2 LSB wrong. At ss_cold the nominal
   circuit's uncorrected codes were 6 LSB off a straight line. Both came from the adc
   bench, not from the circuit. We had set xtrtol = 7 to halve the run time, because
   ngspice drops trtol to 1 wherever XSPICE devices are present. With it ngspice stepped
   about 2 ns through the latch's regeneration, which at ss_cold comes 5 to 6 ns after
   the strobe, and trapezoidal ringing held both latch outputs near 0.75 V, so every
   decision under about 12 mV came out at random. The comparator_memory testbench shows
   under 0.01 mV of memory at a 25 ps step, but 0.5 to 3.6 mV with those settings. The
   bench now runs at trtol = 1, which doubles its run time. A rerun of the ss_cold deck
   then put the uncorrected codes 0.94 LSB off the line.

Corrected codes sat 1.9 LSB off the line at ff_hot, sample 1.
   We first put this down to the K = 1 quantization of the error codes. That moves E_9
   by at most 0.125 LSB, and E_9 read -0.375 LSB against -0.058 from the capacitances.
   The cause was the comparator's history on floating top plates (see the comparator's
   notes). With the new comparator the same corner reads 0.70 LSB nominal.

Whole-ADC runs decided inputs of 0.5 to 2.2 mV wrongly at ss_cold.
   With the new comparator a nominal ss_cold run read 1.79 LSB of linearity and error
   codes 0.56 LSB off. Saving the top plates, dec and the latch outputs showed decisions
   against inputs of -0.9 to -2.3 mV, each taken with 1 to 2 ns steps through the latch's
   regeneration. The integrating nodes ramp by about 1 V while their difference carries
   the decision, and ngspice's default reltol of 1e-3 lets each node wander by about
   1 mV. A floating-input deck at the adc bench's settings (trtol = 1, 5 ns largest step)
   decided two of eight inputs of 0.1 to 3 mV wrongly at ss_cold, none at reltol 2e-4 or
   1e-4, and four with Gear integration. The whole-ADC benches now run at reltol 1e-4.
   Nominal runs at each corner then gave the same codes with the largest step at 5 ns and
   at 2.5 ns (linearity 0.476, 0.371 and 0.705 LSB and error codes within 0.159, 0.201
   and 0.222 LSB at tt, ss_cold and ff_hot, in both runs of each corner).

A whole-ADC run takes 22 to 26 minutes on a loaded machine.
   We profiled before changing anything. With ``top -H`` on a run at tt (old comparator,
   skewed array) the Icarus co-simulation thread used 1.1 s of CPU over 8 min 45 s, so
   ngspice's own device evaluation is the cost and Verilator's d_cosim would gain little
   there. Over the first 3 us the run takes 3,852 time points, about 80 a clock cycle,
   which the clock, strobe and driver edges and the latch's regeneration set. We timed
   three solver changes on that 3 us window and on the whole run: KLU (2 min 02 s against
   1 min 49 s with the default solver under the same load), Gear integration (2 min 30 s,
   4,943 points) and a 5 ns print step in place of 1 ns (1 min 07 s against 1 min 30 s,
   the same 3,850 points). Each of them flipped the last decision of the offset
   conversion, whose input is zero, so none was taken. The tighter reltol that the
   decisions need then made every whole-ADC run about 2.5 times longer: 22 to 26 minutes
   at each corner with eight runs sharing the eight cores, against the budget of
   6 minutes at ss_cold on one thread. In the clean-clone CI run the adc runs took 24 to
   30 minutes, the K = 16 residue run 42.5 minutes and the sampler 42 to 43 minutes, and
   the whole of CI 1 hour 48 minutes. The budgets of 6 and 10 minutes and CI's aim of
   45 minutes are not met.

CI still takes 1 hour 46 minutes with the model and the flow added.
   One thread a run (below) brought the adc runs to 17 to 20 minutes in the clean-clone
   CI run at commit 0db98d3, the model's sampler run lost its strobes (2 minutes in place
   of 12), and the recursion fault moved from the skewed array to the controller bench
   (8 seconds in place of 26 minutes). The model, the flow (27 minutes, mostly detailed
   routing) and their fault came in beside them. The sampler runs still took 37 to
   41 minutes. The residue run is the tail: signoff starts runs in the order of the rows,
   and the project's own rows come after the locked ones, so it started 37 minutes in and
   ran 52 minutes, the last 25 of them alone (42.5 minutes in the run before, with
   OpenMP's threads). The three faults then took 17 minutes. The next steps are a
   residue run that skips the offset conversions at K = 16 (43 % of its transient), a
   sampler bench with fewer time points while it holds, and a smaller controller for the
   flow.

Every ngspice run spent CPU on OpenMP's helper threads.
   ngspice here is built with OpenMP, and no deck set num_threads, so every run evaluated
   its devices on more than one thread, and the helper threads spin while they wait. With
   eight or more runs on eight cores the runs took cores from each other. Two copies of
   one tt whole-ADC deck, one with KLU, started together with num_threads=1 while the
   same deck ran with the default, took 12 min 47 s (754 s of CPU) and 11 min 03 s,
   against about 25 minutes for the default. All three gave the same codes and error
   codes. Every deck now sets num_threads=1 before its analysis. KLU stayed off then,
   because it had flipped a zero-input decision (see above). It is on now (Run time).

The first skewed array could not fail skew_linearity.
   With two units of C9 a side on Vcm the uncorrected six points sat 0.95 LSB off the
   line, so a converter with its correction off passed the 1.5 LSB row. The test copy
   now ties 7, 2, 1 and 1 units of C9, C8, C7 and C6 a side to Vcm. At tt its uncorrected
   six points sit 2.4 LSB off the line and the corrected ones 0.98 LSB, with codes within
   0.24 LSB (old comparator). A recorded run with corr_en low (``signoff sim
   signoff/rufsar.toml adc_skew --corner tt -D corr_en=0``, new comparator, reltol 1e-3)
   missed skew_linearity at 3.2 LSB.

Run time
--------

Nearly all of CI's time goes into ngspice's transient runs of the top level, and within
each time point nearly all of it into evaluating MOSFETs. We profiled a nominal ss_cold
whole-ADC deck cut to 3 us on one thread (``rusage all``): 171 s of transient, of which
121 s device load, 27 s LU factor and 10 s solve, over 10,985 time points (2,584 of them
rejected) and 37,854 iterations. That is about 180 accepted points a clock cycle: 67 in
the 2 ns after the rising edge, where the drivers switch and the comparator resets, 41
over the 4 ns of integration and 24 in the latch's regeneration. There are about four
breakpoints a cycle (the clock's corners, the controller's 200 ps bridge ramps and the
strobe), and the step restarts at 5 to 100 ps after each. The Icarus thread of d_cosim
used 2.0 to 2.8 s of CPU in a whole run, under 0.5 %.

The drivers set the cost of a point. They hold 880 of the top level's 950 MOSFETs, 38 of
each slice's 42 being break-before-make logic. In a 2.5 us copy of the deck with the
drivers replaced by ideal switches (a measurement only) the run fell from 63.3 s to 5.8 s
with 8,226 points against 8,816 and the same code for bit 9. The sampler bench, whose
drivers sit at Vcm for the whole run, ran about ten times faster with them replaced by
resistors, with 2,217 accepted points against 2,237, although device bypass was on.

The whole-ADC benches run with device bypass and KLU.
   Together they took the CPU time of a nominal run from 1,219 s to 578 s at ss_cold and
   from 1,018 s to 634 s at ff_hot (new controller, loaded machine). Every code, error
   code and result line was identical with and without them at both corners, and every
   printed figure was the same within its last digit (supply current within 3 nA). On
   the first controller at ss_cold the same options moved E_9 from 0 to -1/8 LSB: the
   first decision of bit 9's n sub-measurement saw 0.257 mV against 0.248 mV with the
   comparator's trip point near 0.25 mV, and regenerated in 7.5 ns against about 6.8 ns
   for its other small inputs, so it sat on the trip point (review case 23). Both values
   lie within 0.07 LSB of the reference (-0.055 LSB). KLU alone had flipped a zero-input
   decision of the first controller before, which is why it had stayed off.

The residue run stops once bit 9's code is stored.
   With the error measurements first, bit 9's K = 16 sub-measurements come right after
   reset, and the run ends two edges after bit 9's code is stored, at edge 322 (20.3 us)
   in place of 562 (35.3 us). e9_error_lsb read 0.0317 LSB at ff_hot, as before, in
   11 minutes of CPU on a loaded machine against 42 to 52 minutes of wall time in CI.

The model bench takes the uncorrected SNDR from the calibrated runs.
   With corr_en low the controller puts out code_raw's upper ten bits, and no decision
   depends on corr_en, so the corr_en-low runs were repeats of the calibrated ones. The
   bench now takes the uncorrected codes from the calibrated runs' code_raw, 60 model runs
   a corner in place of 80. All 42 figures and the seed table were identical at tt and
   ff_hot, and a corner's CPU fell from 885 s to 741 s (tt) and 753 s to 587 s (ff_hot).
   The 60 Icarus runs of the model take about 9 of those minutes.

The faults are aimed at cheaper rows.
   The comparator's missing reset device was caught by comparator_history, which reran
   15 floating-input runs (18 minutes). With the fault the comparator_speed bench's second
   strobe never decides high, so comparator_decision has no value at any corner and fails
   (24 s of reruns). The boost-capacitor fault reran the sndr row's three model benches
   (25 minutes). It is now aimed at the own row sndr_tt, the same figure at tt alone,
   which read 37.8 dB with the fault (about 12 minutes).

Two sampler runs passed the bench's 60-minute time-out in CI.
   In the clean-clone CI run at commit 54abdb0 on eight cores every run took about 1.5
   times its time in the run at a99b8e6 (adc runs 17 to 23 minutes against 9 to 14). The
   sampler's ss_cold run finished in 57 minutes (41 alone), and its tt and ff_hot runs
   were stopped at 60, which failed sampler_sfdr and sampler_device_voltage with no value.
   The bench's time-out is now 90 minutes. The whole run took 1 hour 32 minutes and 610
   CPU-minutes against 1 hour 6 minutes and 405 CPU-minutes before. In the next run, at
   48903bc, the three sampler runs took 57 to 61 minutes and the whole run 1 hour 35
   minutes and 627 CPU-minutes.

Faster settings that moved the figures were not taken.
   ngspice drops trtol to 1 wherever XSPICE devices are present. With xtrtol = 7 (and
   bypass and KLU) a nominal ss_cold run took 6.6 minutes of CPU, but its error codes
   moved (E_8 from +1/8 to -1/8 LSB) and its uncorrected linearity went from 0.157 to
   0.538 LSB, so decisions other than the zero-input ones moved too. xtrtol = 2 took 8.1
   minutes of CPU a run and still moved E_9 of the nominal ss_cold run from 0 to -1/8 LSB
   and the codes of sample 2. In the sampler bench a copy of the drivers cut down to their
   switches and the gates that drive them ran three times faster, but moved the samples
   held after ten strobes by up to 117 uV at ff_hot and the SFDR from 83.28 to 82.98 dB,
   and a bench must show the drivers as the converter has them. comparator_history's 100
   ps largest step sets all of its 5,743 points, and 200 ps and 400 ps moved history_mv
   from 0.0018 to 0.0055 and 0.0236 mV.

The CPU budget is not met.
   The clean-clone CI run at commit a99b8e6 took 1 hour 6 minutes on 8 cores and 405
   CPU-minutes, and the one before it at c8de3ab 51 minutes and 329 CPU-minutes, against
   1 hour 49 minutes and about 610 CPU-minutes before this work. In the later run a
   whole-ADC run took 9 to 14 minutes, the skewed run 17, the residue run 18, a sampler run
   41 to 46, a model bench 8 to 10 and a comparator_history run 1.3 to 2.6, against budgets
   of 6, 6, 10, 8, 5 and 0.5, and its flow needed seven passes over stubborn tiles (25
   minutes). The two-core run was not made, since at 330 to 400 CPU-minutes it can't finish
   in 100 minutes. The cause is the same in every transistor run: every time point
   evaluates the drivers' 880 transistors. A driver slice with far fewer devices is the
   lead. It is a change of the product, to be made and reviewed as a design change of its
   own, with the adc, dac_settling and supply rows rerun.

Controller in the OpenROAD flow
-------------------------------

check_drc found one li1 fault that the router had not counted.
   The stock flow routed the controller with no violation left in the router's own
   report, but OpenROAD's check_drc on a fresh read of the routed database reports one
   "NS Metal" on li1 of net _2245_, a 0.105 um x 0.015 um sliver. The router's li1-to-met1
   via pad overlaps a nor3_1 pin by 0.105 um, less than li1's 0.17 um width, while the
   merged shape is nowhere narrower than 0.17 um. The kit's KLayout deck (BEOL rules) on
   the final GDS flags nothing on li1 there. Its one fault, m3.6 at a port of the block,
   comes from the pin shape that the flow writes on its own datatype, which the deck
   does not read. logic_route therefore takes the router's own report, and the flow bench
   prints check_drc's count beside it. A run at 30 % utilisation in place of 40 % still
   held eight met3 spacing faults after 13 passes of the router, when it was stopped, so
   the floorplan stays.

The flow ran on one core and synthesis never got a clock period.
   Under the sign-off OMP_NUM_THREADS is 1, and nproc follows it, so the flow script gave
   ORFS one core and the flow took 21 minutes. flow/run.sh now counts the processors
   without that variable and takes at most two. The SDC gave the period as ``$period``,
   which the flow reads as text for synthesis, so Yosys and ABC worked with no clock
   period. The SDC now gives 62.5 ns as a number.

The strobe's enable was a false path.
   strobe = strobe_enable & ~clk was cut from timing in the SDC, so a skew between the
   enable's flip-flop and the gate could glitch the strobe at the sampling edge unseen. The
   enable now passes the clock gate on ~clk, and STA checks it as a clock-gating check
   (30.5 ns setup and 31.7 ns hold slack at the slow corner). No path is false.

Eleven met3 spacing faults stayed at the block's right edge.
   With the smaller controller the router left 11 met3 spacing faults between pins on the
   right edge and the VDD ring. A core margin of 4 um removed them, and the routed block
   has no violation in the router's report or in check_drc.

Open items
----------

The sampler bench counts the array's own wiring as C_top.
   The sampler bench takes C_top as the capacitance on top_p at 1 MHz less 512 MIM units
   from the MIM model alone, and read 192.6 fF at ff_hot and 195.5 fF at ss_cold against the
   plan's 150 fF. About 82 fF a side of that is the extracted wiring between each bottom
   plate and its top plate (0.16 fF a unit), which moves with the bottom plates and so
   belongs to the DAC, not to C_top. The model bench counts it with the array and finds a
   linear load of 73 fF a side to vss and the substrate plus 37 to 44 fF of switch and
   comparator charge (tt), so g is 0.928 at tt, 0.942 at ss_cold and 0.908 at ff_hot,
   inside the plan's budget. The sampler bench's own g (0.875 at tt) is therefore low, and
   it sets its full-scale tone about 0.5 dB below the real full scale. The adc bench
   places its DC points at 90 % of a full scale estimated with 150 fF, which stays inside
   the real one at every corner.

The model's gain differs from the transistors' by about 0.2 %.
   model_agreement read 1 LSB, its limit, at ff_hot and in two ss_cold samples of the
   CI run at commit a99b8e6, and at ff_hot alone (nominal) in the run at 48903bc. In the
   ff_hot run the model's corrected values sat 0.5 LSB above the transistors' at -442 LSB,
   matched them at +-89 LSB and sat 1 LSB below at +265 and +442 LSB, so the difference
   grows with the input, a gain error and not a flipped decision. The model takes the
   comparator's input charge with the comparator in reset, while the transistors convert
   with it strobed in every decision. Taking the charge table over a decision cycle is the
   next step. The row is met.

The DAC gain falls with the input amplitude.
   g is 0.9647 near midscale and 0.9596 at +-0.97 V differential at ss_cold, worth up to
   0.8 LSB of bow. The comparator's input capacitance in reset moves from 33 fF at
   0.15 V to 43 fF at 1.05 V, and each sampler switch's from 8.3 fF to 6.6 fF. The
   model will take this charge from a block run at each corner.

Unit array
----------

The top-plate spine couples to the MSB plates beside it.
   In a trial layout the met4 spine that joins a side's straps sat in the plain 1.22 um
   gap between the outer dummy column and column 0, 0.31 um from the plates. Magic's
   extraction then held 0.69 fF more between top_p and bot_p9 and 0.36 fF more to each of
   bot_p8 and bot_p7, since column 0 holds only units of C9, C8 and C7. The gap beside
   column 0 is therefore 2 um wider, so the spine sits 1.31 um from the plates on either
   side, and every bit's wiring capacitance to its top plate is 0.158 to 0.168 fF a unit.
