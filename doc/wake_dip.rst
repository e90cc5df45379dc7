Tail master's dip at the clamp release
======================================

The bias block charges vbt, the gate of every tail finger (about 25 pF), with ten extra fingers of the tail master while clamp is high. The ten fingers (xboostdiode) and their ten unit sources (xboostsource1 to xboostsource10) sit on a node of their own, boost, which the nfet xboostswitch joins to vbt while clamp is high. The fingers are diodes on boost, so the switch carries only the difference between the two halves and opens with no current flowing. The sources take their gate from vbp through xboostgate, which clamp also opens. Only after that does xboostgateoff lift the sources' gates to vdd, so the boost branch turns off after vbt and vbp are already cut off from it. In power-down xboostgatepd holds the sources' gates at vdd. The branch draws no current once clamp is low.

The entries below give the dip that the former circuit left at the release and the two attempts that removed it. Figures come from two testbenches:

- A scratch deck of the bias block alone (not kept in the tree), with the 1 uA reference from a pfet mirror as in the harness's fixture and the core's tail gates on vbt (four tails of eleven fingers, four single fingers), bias_en raised at 1 us and clamp dropped at 9 us, run at reltol 1e-5 with signoff's start-up file.
- The wakeup bench on the whole macro with the core extracted, from ``signoff sim signoff/risetrack.toml wakeup --corner C --samples 0 -j 1``. For the judgement against the steady value, the deck and cells of that run were copied and run again with ngspice with the record lengthened from 60 us to 100 us, so that the second enable pulse lasts 56 us, and with vbt saved. The steady held value is the mean of the held outputs at hold edge + 600 ns at 85.6, 89.6, 93.6 and 97.6 us, 32 us or more after ready. Each held output at hold edge + 600 ns from the ready edge onward is given as its error against that value. The first wake releases the clamp 8 us after enable (enable just after a track edge), and the second only 4 us after enable (enable just before a track edge). Ready rises 5 us after the release in both.

Dip of vbt at the release
-------------------------

The ten boost fingers sat on vbt itself, with their sources on a wide switched foot (xboostfoot), and the pfet xboostswitch fed them from the boost sources. When clamp fell the foot opened, but the fingers kept conducting from vbt into the foot until their source had risen by about a quarter of a volt. On the scratch deck at tt this drew 205 fC from vbt in the first 200 ns and 0.33 pC over 10 us, and vbt fell from 546.97 mV to 542.57 mV (4.4 mV) 160 ns after the release. The master alone brought vbt back with a time constant of about 1.3 us, to within 0.1 mV of its final value 5.1 us after the release. The held outputs took longer. In the macro vbt fell by 4.66 mV and 4.57 mV at tt in the two wakes, and the held outputs from ready onward read as follows against the steady value.

=======  ==================  ==================  =====================================
corner   first after ready,  first after ready,  within 0.01 % from, second wake
         first wake          second wake
=======  ==================  ==================  =====================================
tt       -0.0326 %           -0.0402 %           61.6 us (8.6 us after ready)
ss_hot   -0.0420 %           -0.0417 %           61.6 us (8.6 us after ready)
ff_cold  -0.0231 %           -0.0299 %           57.6 us (4.6 us after ready)
=======  ==================  ==================  =====================================

At 61.6 us, 8.6 us after ready, the outputs were still -0.0060 % off at tt and -0.0069 % at ss_hot. The project's wakeup bench, which judges against the mean of two hold centres late in each wake, read 0.0164 % at tt, 0.0212 % at ss_hot and 0.0120 % at ff_cold with a wake-up of 13.55 us.

First attempt: the fingers behind the switch
--------------------------------------------

The ten fingers were moved onto boost, behind an nfet switch (1 um by 0.5 um, gate on clamp), with the foot kept. On the scratch deck at tt the release then took 0.67 mV off vbt instead of 4.4 mV. Two smaller causes were left:

- Once the foot opened, the sources pulled boost to vdd, and as they left saturation their gate charge pulled vbp, which moved the master's own source current. vbt fell 0.37 mV between 100 ns and 150 ns after the release, as boost reached vdd.
- The foot dropped 0.38 mV at 10 uA, so the boosted vbt sat 0.4 mV above the master's own value.

Second attempt: the sources' gates cut from vbp
-----------------------------------------------

The foot was removed, and the sources' gates were put on a node of their own, as described at the top of this page. xboostgate (nfet) opens once clamp falls to a threshold above vbp (vbp is 0.72 V at tt), and xboostgateoff (pfet) conducts only once clamp is a pfet threshold below vdd (about 0.8 V at tt), so the order holds on the clamp's own edge. With the switch 1 um long, the release stepped vbt by -0.17 mV at tt. The step is the switch's own channel charge, so the switch was halved to 0.5 um, which gave -0.089 mV. A half-size dummy on vbt, driven from an inverted clamp, turned the step into -0.08 mV for a nanosecond and then +0.035 mV, so it was not kept. xboostgatepd was added because in power-down xboostgate passes vdd only to a threshold below it, which would leave the sources' gates floating.

On the scratch deck, with vbt's final value taken 16 us after the release:

=======  =====================  ======================  ==============================
corner   boosted vbt against    least vbt against       vbt within 0.1 mV of final
         final                  final                   after the release
=======  =====================  ======================  ==============================
tt       -0.001 mV              -0.089 mV               from the release on
ss_hot   -0.18 mV               -0.26 mV                0.67 us
=======  =====================  ======================  ==============================

At ss_hot the ten fingers drawn as one device of ten fingers settle 0.18 mV below the master, where ten separate single fingers like the master settle 3 uV from it. The error is in the kit's model of a multi-finger device and relaxes with the master's time constant, well before the first hold edge after the release, and one device of ten fingers is kept, as every finger on vbt is read from the tail unit. On the scratch deck vbt comes within 0.1 mV of its boosted value 1.34 us after bias_en rises (1.05 us before), about 2.7 us before the earliest release.

In the macro, against the steady held value:

=======  ==================  ==================  ================================  ======================
corner   first after ready,  first after ready,  worst of the others after ready   least vbt after the
         first wake          second wake                                           release, against final
=======  ==================  ==================  ================================  ======================
tt       -0.0030 %           -0.0095 %           0.0003 %                          -0.16 mV
ss_hot   -0.0029 %           -0.0022 %           0.0002 %                          -0.28 mV
ff_cold  -0.0015 %           -0.0069 %           0.0005 %                          -0.23 mV
=======  ==================  ==================  ================================  ======================

Every held output from ready onward is within 0.01 % of the steady value, and from the second output after ready within 0.0005 %. The step at the release itself is -0.09 mV at tt and ff_cold, and at ss_hot the ten-finger device adds its 0.18 mV. The rest comes from the core's first track after the release, which takes vbt to 582.75 mV at ff_cold against 582.87 mV final, where the bias block alone would fall from its boosted value 0.18 mV above final and stop there. The first output of the second wake still reads -0.0095 % at tt, while vbt is within 0.1 mV of its final value over the whole track before it. The first held output after the release (49.6 us) reads -1.16 % at tt, -11.6 % at ss_hot and +2.5 % at ff_cold, where the first wake's (17.6 us) reads -0.011 %, -0.015 % and -0.002 %. The former circuit gave -3.2 %, -15.1 % and +2.4 % there. That transient starts at the release in the core or the buffers and not in the bias block, and its cause was not traced.

At ss_cold, where the wakeup row read worst before, the same long record gives -0.0240 % and -0.0548 % for the first outputs after ready with the former circuit, and +0.0014 % and -0.0261 % with the new one. The second wake there is the only case above 0.01 %, and its next output reads +0.0016 %. Its first held output after the release reads -18.3 %, so the track before ready starts from a held value far from the new one, and that step pulls vbt 0.085 mV below its steady course during the track. The same record with vbt tied to an ideal 610.845 mV from 50 us onward reads -0.0126 % there, so about half of the -0.0261 % comes through vbt's own impedance (the master's gm against the tail gates) and half from the core's start-up transient above. Neither is the dip at the release. A master of two fingers fed by two units, with twice the gm on vbt for 1 uA more, read -0.0237 % in the same record, so a stiffer master does little for it and was not kept.

The project's benches on the final netlist, from ``signoff sim signoff/risetrack.toml BENCH --corner C --samples 0 -j 1``, against the former circuit. The former wakeup figures at tt, ss_hot and ff_cold are from the same command, and the other former figures are the Results of the project's README.

=================================  ========  ===========  ==========
figure                             corner    before       after
=================================  ========  ===========  ==========
wakeup.wakeup_us                   every     13.55 us     12.95 us
wakeup.ready_early_error_pct       tt        0.0164 %     0.0056 %
wakeup.ready_early_error_pct       ss_cold   0.023 %      0.0146 %
wakeup.ready_early_error_pct       ss_hot    0.0212 %     0.0022 %
wakeup.ready_early_error_pct       ff_cold   0.0120 %     0.0042 %
wakeup.ready_early_error_pct       ff_hot    0.016 %      0.0019 %
powerdown.current_na               tt        61.5 nA      61.5 nA
powerdown.current_na               ff_hot    147.3 nA     145.1 nA
power.power_uw                     tt        178.1 uW     178.2 uW
stability.phase_margin_deg         tt        77.0 deg     77.0 deg
settling.error_pct                 tt        0.0019 %     0.0019 %
=================================  ========  ===========  ==========

The wake-up now reads 12.95 us because the held outputs lie within 0.05 % of the settled value before ready rises, so the figure is the ready edge itself (21.002 us, enable at 8.051 us), where before it was the first held output after ready (21.6 us). The sequencer is unchanged.

The ready_early_error_pct figures of that table come from the wakeup bench as it was before this step, which judged each wake against its own last two hold centres. The sign-off row now judges every held output from ready onward against the steady held value of a 42 us enable pulse, and its figures at every corner are in the datasheet's results grid.
