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

The sampler's devices see a few tens of mV above vdd.
   Every CMOS inverter driven by a fast edge overshoots its rail for under a nanosecond
   (the first inverter by 8 mV, ``kick`` by 33 mV at tt and 51 mV at ss_cold), so the
   literal peak of Vgs, Vgd or Vds over the run is 1.2 to 3 % above vdd at every corner.
   The bootstrapped switch itself stays near 0.8 vdd. The row sampler_device_voltage
   stays unmet and is on the pending list.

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
   it worse. The pair's bodies now sit on the tail and its length is 0.35 um, which
   brings the ss_cold decision to 5.6 ns.

The latch dominated the offset.
   With W = 2 um, L = 0.5 um latch inputs the preamplifier's gain at the trip point
   was only about 3.3, so the latch added about 1.5 mV sigma at the input. With
   L = 2 um the latch trips near 1 V on the integrating nodes (gain about 7), its share
   falls to about 0.3 mV, and the pair could shrink from 20 to 16 um2.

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

Open items
----------

Corrected codes miss the six-point line by 1.9 LSB at ff_hot in one mismatch sample.
   The transistor benches calibrate at K = 1, because a noiseless transient would only
   repeat the same decisions. Each sub-measurement then carries up to 0.25 LSB of
   quantization, the top-down recursion passes half of each error to the bits below, and
   the error codes come out within 0.4 LSB of the netlist's (error_codes is met). The
   correction adds those errors with opposite signs to codes on either side of an MSB
   transition, so the corrected codes (1.9 LSB) can sit further from the line than the
   uncorrected ones (0.94 LSB). In silicon the comparator's noise dithers the repeats at
   K = 16. The row dc_linearity stays on the pending list with this figure.

The DAC gain falls with the input amplitude.
   g is 0.9647 near midscale and 0.9596 at +-0.97 V differential at ss_cold, worth up to
   0.8 LSB of bow. The comparator's input capacitance in reset moves from 33 fF at
   0.15 V to 43 fF at 1.05 V, and each sampler switch's from 8.3 fF to 6.6 fF. The
   model will take this charge from a block run at each corner.

The comparator's latch feet overshoot.
   At each strobe rise the latch foot nodes swing to 2.5 to 2.85 V for about 1 ns, which
   puts about 2.1 V across the drain and gate of the integrating-node devices (xdrp,
   xdrn). A reset of the feet to vdd did not stop it. It does not move the decisions.
