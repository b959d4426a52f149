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

======================  ==============  ==============  ======  =======  =====================================================================================
Row                     Limit           Corner          Figure  Status   Command
======================  ==============  ==============  ======  =======  =====================================================================================
sampler_sfdr            at least 66 dB  ss_hot          82.87   met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_hot``
sampler_sfdr            at least 66 dB  ff_low_hot      79.57   met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_low_hot``
sampler_sfdr            at least 66 dB  ff_cold         83.28   met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_cold``
sampler_sfdr            at least 66 dB  ss_cold_rc_low  83.25   met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_cold_rc_low``
sampler_sfdr            at least 66 dB  ff_hot_rc_high  82.66   met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_hot_rc_high``
sampler_device_voltage  at most 1       ss_hot          0.9855  met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_hot``
sampler_device_voltage  at most 1       ff_low_hot      0.9748  met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_low_hot``
sampler_device_voltage  at most 1       ff_cold         0.9538  met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_cold``
sampler_device_voltage  at most 1       ss_cold_rc_low  0.9867  met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ss_cold_rc_low``
sampler_device_voltage  at most 1       ff_hot_rc_high  0.97    met      ``signoff sim corners/rufsar_crossed.toml sampler --corner ff_hot_rc_high``
dac_settling            at most 25 ns   ss_hot          17.72   met      ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ss_hot``
dac_settling            at most 25 ns   ff_low_hot      11.14   met      ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ff_low_hot``
dac_settling            at most 25 ns   ff_cold         8.38    met      ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ff_cold``
dac_settling            at most 25 ns   ss_cold_rc_low  14.46   met      ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ss_cold_rc_low``
dac_settling            at most 25 ns   ff_hot_rc_high  6.164   met      ``signoff sim corners/rufsar_crossed.toml dac_settling --corner ff_hot_rc_high``
comparator_decision     at most 10 ns   ss_hot          4.489   met      ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ss_hot``
comparator_decision     at most 10 ns   ff_low_hot      3.368   met      ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ff_low_hot``
comparator_decision     at most 10 ns   ff_cold         2.597   met      ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ff_cold``
comparator_decision     at most 10 ns   ss_cold_rc_low  7.005   met      ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ss_cold_rc_low``
comparator_decision     at most 10 ns   ff_hot_rc_high  2.524   met      ``signoff sim corners/rufsar_crossed.toml comparator_speed --corner ff_hot_rc_high``
comparator_offset       at most 2.5 mV  ss_hot          none    not run  ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ss_hot``
comparator_offset       at most 2.5 mV  ff_low_hot      none    not run  ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ff_low_hot``
comparator_offset       at most 2.5 mV  ff_cold         none    not run  ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ff_cold``
comparator_offset       at most 2.5 mV  ss_cold_rc_low  none    not run  ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ss_cold_rc_low``
comparator_offset       at most 2.5 mV  ff_hot_rc_high  none    not run  ``signoff sim corners/rufsar_crossed.toml comparator_offset --corner ff_hot_rc_high``
======================  ==============  ==============  ======  =======  =====================================================================================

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

The comparator was being redesigned while these runs were made. The comparator_speed runs
and the sampler runs at ss_hot, ff_cold and ss_cold_rc_low used the comparator of the
commit "Comparator that starts every decision from one state", unchanged in the work tree.
The sampler runs at ff_low_hot and ff_hot_rc_high came later, with the same comparator.
The comparator_offset rows were not run, because 30 samples at five crossings would take
over an hour. The sampler bench took 37 to 45 minutes a run at the crossings. The lowest
SFDR of the crossings is 79.6 dB at ff_low_hot (81.3 dB on the samples read before the
first decision), 13.6 dB above the limit. Its waveforms were not read, so we give no cause
for the 3 dB it lies below the other crossings.

Of the crossings, ss_hot is the one to run the whole converter at. Its bit-9 settling
(17.7 ns) is the slowest of the crossings and nearly as slow as the locked ss_cold
(18.1 ns on the extraction), and unlike ss_cold it holds the top plates at 85 C, where the
off switches leak. No crossing bench measures that leakage over a conversion.
ss_cold_rc_low has the slowest comparator (7.0 ns), but it differs from the locked ss_cold
only in its passives, and the whole-ADC runs at ss_cold already cover most of it.

The whole converter was then run once at ss_hot, nominal, on the extracted array
(``signoff sim corners/rufsar_crossed.toml adc --corner ss_hot --samples 0``). Its corrected
six points sit 0.971 LSB off the best-fit line (limit 1.5 LSB) and 0.186 LSB uncorrected,
the error codes are within 0.222 LSB of the capacitances (limit 0.5 LSB), and the offset
reads 0.25 LSB before calibration and 0 after. The supply and references draw 10.7 uA.
