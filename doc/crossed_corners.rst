Crossed corners
===============

The sign-off holds every row at three locked corners: tt, ss_cold (ss, 1.7 V, -40 C,
passives high) and ff_hot (ff, 1.9 V, 85 C, passives low). A block can also fail where
process, supply and temperature pull the other way, for example slow devices hot, or
fast devices at the low supply. We therefore run each block's shortest bench once at
five crossings, outside CI, with the same limits as the sign-off.

==============  =======  ======  ===========  ========================
Corner          Process  Supply  Temperature  Capacitors and resistors
==============  =======  ======  ===========  ========================
ss_hot          ss       1.7 V   85 C         typical
ff_low_hot      ff       1.7 V   85 C         typical
ff_cold         ff       1.9 V   -40 C        typical
ss_cold_rc_low  ss       1.7 V   -40 C        low
ff_hot_rc_high  ff       1.9 V   85 C         high
==============  =======  ======  ===========  ========================

The configuration is ``corners/rufsar_crossed.toml``. It names the same cells and benches
as the sign-off, simulates the drawn array's extraction as the sign-off does, and holds
five rows with the sign-off's limits. It does not include the locked limits, so the
locked corners are unchanged. ``make crossed`` runs one ``signoff sim`` command a bench
at all five crossings, two ngspice runs at a time, with the comparator last, and then
writes the table below from the runs (``corners/crossed_table.py``). Each row names the
command that reproduces its figure alone, and a run that gave no figure is listed as
failed.

Results
-------

Every figure below comes from one ``signoff sim`` run per bench and corner on the
schematics of the sampler, drivers and comparator and Magic's extraction of the array,
with the top level's estimated wire loads. The table is written by
``corners/crossed_table.py`` from the runs' ``values.csv`` files. A row marked not run
was not simulated, and ``make crossed`` runs it.

.. crossed table start

======================  ==============  ==============  ==========================  =================  =====================================================================================
Row                     Limit           Corner          Figure                      Status             Command
======================  ==============  ==============  ==========================  =================  =====================================================================================
sampler_sfdr            at least 66 dB  ss_hot          none                        failed, no figure  ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_hot``
sampler_sfdr            at least 66 dB  ff_low_hot      none                        not run            ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_low_hot``
sampler_sfdr            at least 66 dB  ff_cold         none                        failed, no figure  ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_cold``
sampler_sfdr            at least 66 dB  ss_cold_rc_low  83.25                       met                ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_cold_rc_low``
sampler_sfdr            at least 66 dB  ff_hot_rc_high  none                        not run            ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_hot_rc_high``
sampler_device_voltage  at most 1       ss_hot          none                        failed, no figure  ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_hot``
sampler_device_voltage  at most 1       ff_low_hot      none                        not run            ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_low_hot``
sampler_device_voltage  at most 1       ff_cold         none                        failed, no figure  ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_cold``
sampler_device_voltage  at most 1       ss_cold_rc_low  0.9867                      met                ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_cold_rc_low``
sampler_device_voltage  at most 1       ff_hot_rc_high  none                        not run            ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_hot_rc_high``
dac_settling            at most 25 ns   ss_hot          17.72                       met                ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ss_hot``
dac_settling            at most 25 ns   ff_low_hot      11.14                       met                ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ff_low_hot``
dac_settling            at most 25 ns   ff_cold         8.38                        met                ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ff_cold``
dac_settling            at most 25 ns   ss_cold_rc_low  14.46                       met                ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ss_cold_rc_low``
dac_settling            at most 25 ns   ff_hot_rc_high  6.164                       met                ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ff_hot_rc_high``
comparator_decision     at most 10 ns   ss_hot          none                        not run            ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ss_hot``
comparator_decision     at most 10 ns   ff_low_hot      none                        not run            ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ff_low_hot``
comparator_decision     at most 10 ns   ff_cold         none                        not run            ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ff_cold``
comparator_decision     at most 10 ns   ss_cold_rc_low  none                        not run            ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ss_cold_rc_low``
comparator_decision     at most 10 ns   ff_hot_rc_high  none                        not run            ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ff_hot_rc_high``
comparator_offset       at most 2.5 mV  ss_hot          none (sigma of 30 samples)  not run            ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ss_hot``
comparator_offset       at most 2.5 mV  ff_low_hot      none (sigma of 30 samples)  not run            ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ff_low_hot``
comparator_offset       at most 2.5 mV  ff_cold         none (sigma of 30 samples)  not run            ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ff_cold``
comparator_offset       at most 2.5 mV  ss_cold_rc_low  none (sigma of 30 samples)  not run            ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ss_cold_rc_low``
comparator_offset       at most 2.5 mV  ff_hot_rc_high  none (sigma of 30 samples)  not run            ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ff_hot_rc_high``
======================  ==============  ==============  ==========================  =================  =====================================================================================

.. crossed table end

Notes on the runs
-----------------

The sampler bench also prints the SFDR of the samples read before the first and before the
last decision, and the peak device voltage. At ss_cold_rc_low they were 83.25 and 83.38 dB,
and the peak was xsl_n's Vgs of 1.677 V (``kick`` overshooting ``vdd_low``). With the
capacitors low the top plates carry 196 fF besides the array, so g is 0.838 and the full
scale 1.006 V.

Bit 9's settling is slowest with slow devices and high capacitors. The drawn array's
extraction adds bottom-plate capacitance, so the slowest crossing, ss_hot, reads 17.7 ns
against 10.8 ns for the schematic array at ss_cold.

The comparator runs used the comparator netlist as it stood in the work tree when they
started (recorded with the runs in ``build/work_crossed/comparator_state.txt``), which was
being redesigned at the time.
