Design notes
============

Each failure met while building rufsar, with its cause and its fix.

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

A whole-ADC run took twice as long as needed.
   ngspice drops trtol to 1 wherever XSPICE devices are present. The controller's
   events all fall on clock edges, so the bench sets xtrtol = 7, which halves the
   time points of a run.
