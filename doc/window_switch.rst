Sampling switch and hold window
===============================

Each transmission gate of the sampler is a pfet_01v8 of 30 um by 0.18 um in parallel with an nfet_01v8_lvt of 5 um by 0.15 um, with half-size dummies on the hold node. The pfet and its dummy sit in an n-well of their own (wellp, welln) instead of the vdd well. Two small pfets switch that well. In track it is tied to the preamp output, so the pfet has no body effect and its threshold does not move with the level. In hold it is tied to vdd, so every p+ junction in it stays reverse-biased. The nfet stays in the substrate on vss. The hold window stays where the cm loop puts it (vref = 0.474 vdd, 0.79 vdd at the preamp output), and spice/bias.spice is unchanged.

======================  ============================  ========  =====  ========  ===============
device (p side)         drain, gate, source, body     type      w um   l um      on in
======================  ============================  ========  =====  ========  ===============
xswpp                   inp, track_b, holdp, wellp    pfet      30     0.18      track
xswnp                   inp, track, holdp, vss        nfet lvt  5      0.15      track
xdumpp                  holdp, track, holdp, wellp    pfet      15     0.18      hold
xdumnp                  holdp, track_b, holdp, vss    nfet lvt  2.5    0.15      hold
xwelltrackp             wellp, track_b, inp, wellp    pfet      1      0.18      track
xwellholdp              wellp, track, vdd, vdd        pfet      1      0.18      hold
======================  ============================  ========  =====  ========  ===============

The n side is the same with inn, holdn and welln. Here inp and inn are the sampler's ports, the preamp outputs. The gates are driven from track and track_b as the clock driver gives them, so the switch and its well change over at the same edges and no gate sees more than vdd.

At ss, -40 C and 1.7 V the hold nodes sit at 1.14 V to 1.54 V. With its well on vdd the pfet there had about 0.56 V of source-body voltage at the bottom of the window, which raised its threshold to about the gate drive and made its channel charge bend with the held voltage. That charge was the largest in-phase term of the third harmonic at the cold corners (doc/crossed.rst).

Switch on-resistance
--------------------

benches/switch.sp holds the gates on as in track (track = vdd, track_b = 0, clamp = 0), sweeps both gates together across the hold window in 101 points, and prints the larger of the two gates' resistances from a 2 mV difference across each. The bodies are tied as in the schematic, so with the well switch the well follows the preamp side.

The window is found in the same testbench. The schematic preamp is solved at its operating point in track, with the bias block, a 1 uA reference from a pfet mirror and the cm loop closed (sense to trim), as in the headroom testbench. Its output common mode at zero differential input and an input common mode of 1.0 V stands for the held common mode, which the pedestal moves by a few millivolts. Its gain is the differential output at +-0.2 V per side divided by 0.4 V. The sweep spans the held common mode +- (0.2 V times the gain + 4.6 mV + 20 mV), where 4.6 mV is half the 3-sigma offset of 9.23 mV (offset row, 30 samples at tt with the core extracted). The preamp is powered down for the sweep itself, because its cm loop otherwise takes gmin stepping at every point, which makes the run about five times as long.

The figure is ron_max_ohm, with ron_bottom_ohm and ron_top_ohm at the ends of the sweep. The testbench also prints sweep_bottom_v, sweep_top_v, centre_v and gain. A failed operating point or a sweep that stops short prints nothing. The row switch_ron holds ron_max_ohm at or under 1500 Ohm.

Figures from ``signoff sim signoff/risetrack.toml switch headroom --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`` and from ``signoff sim corners/crossed.toml switch headroom --corner C --samples 0 -j 1`` with all fifteen crossed corners. The bottom of the sweep is also its largest value at every corner. The columns of the previous sweep (0.79 vdd +- 0.21 V) come from the testbench before this change. The figures with the well on vdd were not run again on the new window.

=================  ========  =======  ===============  ===========  ========  ===========  =============
corner             centre    gain     sweep            bottom       top       bottom,      well on vdd,
                   (V)                (V)              (Ohm)        (Ohm)     previous     previous
                                                                              sweep (Ohm)  sweep (Ohm)
=================  ========  =======  ===============  ===========  ========  ===========  =============
tt                 1.434     0.997    1.210 to 1.658   297          144       295          421
ss_cold            1.343     1.019    1.115 to 1.571   858          172       740          2210
ss_hot             1.344     0.996    1.120 to 1.567   373          171       359          543
ff_cold            1.526     0.998    1.302 to 1.750   232          118       239          322
ff_hot             1.526     0.978    1.306 to 1.747   196          126       200          244
ss_cold_1v9        1.508     1.023    1.279 to 1.737   339          141       325          521
ff_hot_1v7         1.359     0.974    1.140 to 1.579   270          144       274          364
ss_cold_low_rc     1.361     0.990    1.139 to 1.584   708          169       740          2210
ss_hot_low_rc      1.363     0.970    1.144 to 1.582   349          169       359          543
ff_cold_high_rc    1.506     1.026    1.277 to 1.736   248          119       239          322
ff_hot_high_rc     1.505     1.004    1.280 to 1.730   203          127       200          244
sf_cold_1v7        1.354     1.005    1.129 to 1.580   1001         173       960          3494
sf_cold_low_rc     1.365     0.989    1.143 to 1.588   879          171       960          3494
sf_hot_1v7         1.354     0.985    1.133 to 1.576   373          170       372          583
sf_cold_1v9        1.520     1.009    1.293 to 1.746   351          141       354          609
sf_hot_1v9         1.520     0.989    1.298 to 1.743   247          147       250          333
fs_cold_1v7        1.346     1.010    1.120 to 1.573   418          142       393          667
fs_hot_1v7         1.346     0.988    1.124 to 1.568   279          147       273          358
fs_cold_1v9        1.512     1.014    1.284 to 1.739   236          120       232          306
fs_hot_1v9         1.512     0.992    1.289 to 1.735   204          129       204          247
=================  ========  =======  ===============  ===========  ========  ===========  =============

The row holds at every corner, the worst being 1001 Ohm at sf_cold_1v7, where the window reaches down to 1.129 V. At ss_cold it reaches 1.115 V and the figure is 858 Ohm. The previous sweep gave 740 Ohm at ss_cold and 960 Ohm at sf_cold_1v7 and sf_cold_low_rc, the figures used in the sections below, and with the well on vdd it failed the row at ss_cold, sf_cold_1v7 and sf_cold_low_rc. The preamp's resistors now set the centre and the gain, so the resistor corner moves the figure (858 Ohm at ss_cold against 708 Ohm at ss_cold_low_rc).

Hold-mode distortion
--------------------

The core alone was run from its schematic with the core_sfdr testbench (tone at 15/32 of fs) and with a copy of it whose tone is at 29/32 of fs (226.5625 kHz), written to undersampled.txt and read by the undersampled post. Both were run with ``signoff sim ... --schematic --samples 0`` from a study configuration that includes signoff/core.toml and the crossed corners, at the configuration's tolerances.

==================  ===============  ===============  ===============  ===============
corner              15/32, before    15/32, after     29/32, before    29/32, after
==================  ===============  ===============  ===============  ===============
tt                  75.5             78.7             73.5             75.4
ss_cold             68.3             79.9             65.7             70.6
ss_hot              71.9             75.4             71.2             74.1
ff_cold             73.8             74.6             72.3             72.8
ff_hot              71.8             72.3             71.5             71.9
ss_cold_1v9         75.9             72.8             68.7             68.1
ff_hot_1v7          65.5             66.4             65.3             66.1
ss_cold_low_rc      63.1             70.1             62.3             68.2
ss_hot_low_rc       66.3             67.7             66.2             67.5
ff_cold_high_rc     85.2             84.4             75.7             75.6
ff_hot_high_rc      81.8             85.4             79.1             81.1
sf_cold_1v7         61.9             67.7             60.3             67.0
sf_cold_low_rc      60.5             65.5             59.7             65.0
sf_hot_1v7          65.9             67.6             65.6             67.3
sf_cold_1v9         72.4             77.8             71.2             75.0
sf_hot_1v9          73.7             75.9             73.3             75.4
fs_cold_1v7         75.2             78.2             68.6             69.3
fs_hot_1v7          72.5             74.2             71.4             72.9
fs_cold_1v9         73.8             73.3             67.8             67.8
fs_hot_1v9          81.8             81.9             73.7             73.7
==================  ===============  ===============  ===============  ===============

All figures are core SFDR3 in dBc. The least figure over the twenty corners rises from 59.7 dBc to 65.0 dBc, both at sf_cold_low_rc in the second zone. ss_cold_1v9 loses 3.1 dB in the first zone (to 72.8 dBc), and ff_cold_high_rc and fs_cold_1v9 lose under 1 dB. At the cold corners at 1.9 V the second zone is set by a quadrature term of the preamp itself, which the switch does not change (see the split below). ``signoff sim signoff/core.toml core_sfdr --corner tt --schematic --samples 0`` on the committed netlist gives 78.68 dBc at tt, and corners/crossed_core.toml gives 65.55 dBc at sf_cold_low_rc, the same as the study runs.

The third-harmonic bin was split at the hold edge into the preamp output, the tracking error of the hold node and the pedestal, as in doc/crossed.rst. A copy of the core_sfdr testbench that also writes the preamp outputs was run, the preamp output and hold node were read 0.6 ns before the edge (the start of the switch's gate ramp), and each part is referred to the tone's phase (uV):

=====================  =================  ==================  =================  ==================
part                   sf_cold_low_rc,    sf_cold_low_rc,     sf_cold_low_rc,    sf_cold_low_rc,
                       15/32, before      15/32, after        29/32, before      29/32, after
=====================  =================  ==================  =================  ==================
preamp                 -141, +4j          -136, -4j           -168, +33j         -148, +13j
tracking               -1, -83j           0, -19j             -5, -158j          -1, -37j
pedestal               -230, +3j          -70, +1j            -229, +8j          -70, +1j
held                   -373, -76j         -206, -23j          -402, -118j        -219, -23j
=====================  =================  ==================  =================  ==================

At ss_cold in the first zone the pedestal falls from -186 uV to -62 uV and the tracking part from -106j uV to -24j uV. The pedestal falls to a third because the pfet's charge no longer depends on the level through its threshold, and the tracking part to a quarter because the on-resistance at the bottom of the window falls from 3.5 kOhm to 960 Ohm. The same split in the second zone at the two cold corners at 1.9 V (uV):

=============  ==================  ==================  ==================  ==================
part           fs_cold_1v9,        fs_cold_1v9,        ss_cold_1v9,        ss_cold_1v9,
               before              after               before              after
=============  ==================  ==================  ==================  ==================
preamp         +43, +166j          +43, +165j          +59, +169j          +59, +164j
tracking       -1, -9j             0, -5j              -2, -26j            -1, -10j
pedestal       -6, +4j             0, -4j              -48, +6j            -10, -4j
held           +37, +160j          +43, +156j          +9, +149j           +48, +149j
=============  ==================  ==================  ==================  ==================

At ss_cold_1v9 the old pedestal cancelled most of the preamp's in-phase part and the new one does not, which is the likely cause of the 3.1 dB lost in the first zone, where no split was taken.

At 29/32 of fs and sf_cold_low_rc the sampler's own terms are -75 dBc (pedestal, in phase) and -81 dBc (tracking, quadrature), against the budgets of -66 dBc and -68 dBc. The remaining in-phase part there is the preamp's (-148 uV, -68.6 dBc).

Whole macro
-----------

``signoff sim corners/crossed.toml BENCH --corner C --schematic --samples 0``, core as a schematic, the rest as in the macro. The figures before the change come from the same benches in a study configuration whose schematic holds the previous sampler.

=================  ====================  ====================  ===================  ===================
corner             sfdr, before          sfdr, after           undersampled,        undersampled,
                                                                before               after
=================  ====================  ====================  ===================  ===================
ss_cold            67.96 dBc             75.59 dBc             65.76 dBc            69.79 dBc
sf_cold_low_rc     59.99 dBc             64.10 dBc             59.27 dBc            63.82 dBc
=================  ====================  ====================  ===================  ===================

The floor (largest even bin) stays at or under -118 dBc in these runs. With the same command, feedthrough at ff_hot reads -203.7 dB, below the simulation's resolution as before. Settling reads 0.0019 % at ff_hot and 0.0013 % at ss_hot, against 0.0018 % and 0.0012 % before the change, so the charge that the well returns to the preamp output at each track edge has settled by the hold edge. The four well-switch gates add little to the track lines: the mute lags move by under 0.01 ns (3.66 ns at the hold edge at ff_cold, 8.69 ns at the track edge at ss_hot). Power-down current at ff_hot stays 146.1 nA with the clock running.

Input common mode
-----------------

The core_sfdr testbench and its second-zone copy were also run at an input common mode of 0.9 V and 1.1 V (``--at cm=0.9,1.1``), core schematic, core SFDR3 in dBc:

=====================  ===========  ===========  ===========  ===========
corner, cm             15/32,       15/32,       29/32,       29/32,
                       before       after        before       after
=====================  ===========  ===========  ===========  ===========
ss_cold, 0.9 V         54.7         53.1         51.9         50.7
ss_cold, 1.1 V         59.4         63.0         58.1         62.3
ss_hot, 0.9 V          61.5         60.8         57.6         57.4
ss_hot, 1.1 V          56.9         57.4         56.5         57.0
sf_cold_low_rc, 0.9 V  66.6         74.9         63.3         65.2
sf_cold_low_rc, 1.1 V  55.9         58.5         55.1         58.0
=====================  ===========  ===========  ===========  ===========

Away from 1.0 V the held third harmonic is several times larger than at 1.0 V (+814 uV in phase at ss_cold and 0.9 V, -508 uV at ss_hot and 1.1 V, first zone, after the change), and its sign follows the input common mode, as the headroom of the preamp's tails and input devices would give (DR15). The parts were not split at these points, so that attribution rests on sign and size only. The switch change helps where the term is compressive and costs 1.6 dB at ss_cold and 0.9 V, where the old compressive pedestal probably offset part of an expansive term. SFDR3 of 63 dBc over the whole operating window therefore needs the preamp's headroom work as well.

Attempts not kept
-----------------

Core SFDR3 on the schematic (dBc, first zone / second zone), run as in the section on hold-mode distortion:

==========================================  ===========  ===========  ===========  ===========  ===========
change                                      tt           ss_cold      ss_hot       sf_cold_1v7  sf_cold_low_rc
==========================================  ===========  ===========  ===========  ===========  ===========
none                                        75.5 / 73.5  68.3 / 65.7  71.9 / 71.2  61.9 / 60.3  60.5 / 59.7
well tied to the preamp output              77.9 / 74.9  78.8 / 70.2  61.9 / 62.0  67.2 / 66.5  65.0 / 64.6
as above, dummy in the same well            76.6 / 74.3  80.6 / 70.8  58.1 / 58.2  68.8 / (a)   65.7 / 65.3
switched well (kept)                        78.7 / 75.4  79.9 / 70.6  75.4 / 74.1  67.7 / 67.0  65.5 / 65.0
switched well, pfet 24 um, dummy 12 um      78.5 / 75.2  81.5 / 71.3  75.1 / 73.8  68.0 / 67.1  65.7 / 65.1
switched well, pfet 20 um, dummy 10 um      78.1 / 75.1  83.7 / 72.1  74.7 / 73.5  68.3 / 67.2  65.9 / 65.2
switched well, nfet p-well switched too     79.2 / 76.5  68.1 / 68.5  76.0 / 74.9  66.8 / 66.0  64.4 / 63.7
==========================================  ===========  ===========  ===========  ===========  ===========

(a) The run stopped at 40 us with a time step too small in the cm loop's tail, and was not repeated.

Well tied to the preamp output.
    A fixed tie removed the body effect and gained 5 dB to 10 dB at the cold corners, but lost 10 dB at ss_hot. In hold the preamp output sits at the common mode while the hold node moves by up to 0.2 V above it, so the hold-side p+ junction in the well is forward-biased. At 85 C it drew enough current to move the held difference by 1.3 mV between 0.3 us and 2.5 us into the hold, against 5 uV with the well on vdd (ss_hot, first zone). Putting the dummy in the same well added its junction and made it worse. The well is now switched to vdd in hold, which gives 4.6 uV of drift there.

Narrower pfet.
    Once the well is switched the pedestal is small, and a narrower pfet gains at most 0.7 dB at the crossed corners while raising the on-resistance toward the limit (about 1.4 kOhm at 20 um, scaled from the 960 Ohm at 30 um and not simulated). The pfet stays 30 um, the size already drawn.

nfet in a switched p-well.
    An isolated p-well for the nfet, tied to the preamp output in track and to vss in hold by two 1 um nfets, lost 11.7 dB at ss_cold in the first zone and 0.9 dB to 1.3 dB at the crossed corners. With its body effect removed the nfet conducts further up the window, and its charge at the bottom of the window is again level-dependent. It would also need a deep n-well under the switch.

Reference ratio.
    With the switched well, at sf_cold_low_rc, vref of 0.45, 0.46, 0.474 and 0.48 of vdd gave 64.0, 64.7, 65.5 and 65.8 dBc (first zone) and 63.3, 64.1, 65.0 and 65.4 dBc (second zone), with the deck's vref set through a parameter. Raising vref to 0.48 vdd (preamp output at 0.80 vdd) gains 0.2 dB to 0.3 dB and takes about 17 mV at 1.7 V from the buffer's 30 mV top budget, so the ratio stays at 0.474.

Layout
------

layout/core.py draws the following for each side (doc/layout.rst):

- An n-well island of its own for the net wellp (welln), holding the switch pfet (30 um by 0.18 um), its dummy (15 um by 0.18 um) in the same diffusion as now, and xwelltrackp (1 um by 0.18 um). Its n-tap strip goes to wellp and not to vdd. The island is kept at least the kit's n-well spacing (nwell.2a, 1.27 um) from every vdd well and from the other side's island.
- xwelltrackp inside that island, between the preamp output (preamp_p) and wellp, gate on track_b.
- xwellholdp (1 um by 0.18 um) in a vdd n-well, for example beside the clamp inverter's pfet, between vdd and wellp, gate on track.
- The wellp wire from the island's n-tap to the two small pfets, short and not run beside holdp, because the well swings between the held level and vdd at each edge.

The nfet halves, the hold capacitors and every other device keep their sizes and places. LVS counts 51 devices instead of 47 for this change, with the same 16 ports. The n-well island adds its capacitance to the substrate on the preamp output in track, and the schematic does not contain it. A stand-in of 50 fF from each well to vss (a 5 um by 5 um MIM capacitor, in a study copy of the netlist only) changed core SFDR3 by at most 0.4 dB at ss_hot, ff_hot and sf_cold_low_rc in both zones.

Not run
-------

- The extracted core in the tables above, which are from schematics. The extracted figures of the drawn switch are in doc/window.rst and the README.
- The whole-macro sfdr and undersampled benches at corners other than ss_cold and sf_cold_low_rc, and the function bench, since the reference ratio did not move.
- Mismatch, ibias at 0.9 uA and 1.1 uA, the input common mode on the whole macro, and the noise, offset and stability benches.
- The track time constant at ss_hot was not simulated. The change lowers the on-resistance there from 543 Ohm to 359 Ohm and adds nothing to the hold node, so it cannot lengthen it.
