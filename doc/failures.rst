Design failures
===============

Each entry is a failure met while the macro was brought up, first at tt and then at every corner, with its cause and the fix that was made. Numbers come from ngspice runs of the schematic, named by bench and corner (``signoff sim signoff/risetrack.toml BENCH --corner C``), unless the entry says otherwise. Figures before the entry on simulator tolerances were taken at ngspice's default tolerances.

Preamp gain of 2.4
------------------

The first netlist gave a differential gain of 2.44 instead of 1. The degeneration resistor length had been taken from a 0.35 um wide res_high_po (about 1 kOhm per um) but was drawn 1 um wide, so RE was 55 kOhm instead of about 165 kOhm. The length was recomputed for the 1 um width and then trimmed from the function bench (552 um).

pfet mirror ratios below their width ratios
-------------------------------------------

The bleeds gave 4.8 times the current of their 2 um diode instead of 7, and the buffer folding sources gave 2.2 uA instead of 3.5 uA. The 2 um pfet_01v8 diodes carry more current per micrometre than the wider copies, because the kit's threshold depends on width. The folding sources then carried no more than the input pair, so the buffer cascodes were starved (50 nA) and the output slewed at about 0.1 V/us, which showed as held samples that still moved by 25 % to 100 % during hold. The widths were set from simulation (bleeds 22 um, folding sources 12 um). Unit devices of one width are the better fix and belong to corner closure.

Hold-mode SFDR3 of 50 dBc
-------------------------

The first sfdr run gave 50.1 dBc at tt. Two causes were separated by sampling the preamp output and the hold node on either side of the hold edge.

- The preamp alone gave 63.9 dBc. Its input devices had their bulk at vss, so their threshold moved with the source, which follows the input. This added an expanding third-order term (62 dBc from the transconductor alone). The input pairs now sit in isolated p-wells tied to their sources, which gave 73.5 dBc for the transconductor and 71 dBc for the preamp.
- The pedestal on the hold capacitors carried a cubic term of 0.064 V/V^3 (about 52 dBc). It came from the charge of the 60 um sampling pfet, whose threshold and so whose channel charge bend with the held voltage through body effect, and from its slow gate edge. The pfet was halved to 30 um (dummies 15 um) and the switch drivers were made stronger, which gave 72.4 dBc at tt. That halving was judged at the nominal input and the locked corners only. Swept later across the hold window (0.79 vdd +- 0.21 V) by the switch bench, the 30 um pfet with its well on vdd reached 2.21 kOhm at ss_cold and 3.49 kOhm at sf, 1.7 V, -40 C, at the bottom of the window, and not the 1.1 kOhm stated here before (see the entry on the switch at its knee).

Mute edge too close to the switch edge
--------------------------------------

A review of the clock driver found that the mute delay had never been measured. The function bench now prints it: with 1 um delay inverters the mute edge came 2.0 ns to 3.1 ns after the switch edge, under the 3 ns to 10 ns of the plan. The delay inverters were lengthened to 1.5 um, which gave 3.2 ns (ff_cold) to 6.3 ns (ss_hot). SFDR3 at tt then read 83.0 dBc instead of 72.4 dBc, and ff_cold 62.6 dBc instead of 72.0 dBc. Those figures were read at the default tolerances, whose floor lay at -64 dBc to -77 dBc (see the entry on simulator tolerances). The same netlist at reltol 1e-4 gave 70.2 dBc at tt (the sfdr bench, run again here) and 73.1 dBc at ff_cold (the design review's run, DR9), so the apparent dependence on the mute delay was the floor and not the circuit.

Sense capacitor outside the model bins
--------------------------------------

The MOS capacitor of the cm loop was first drawn 30 um long, and ngspice stopped with no model for that size. The nfet_01v8 bins end at 20 um, so it is 30 um wide and 20 um long.

Wake-up of 17 us
----------------

The first sequencer released the clamp at the track edge after the one where the second synchroniser stage rose. With enable just after a track edge the clamp fell at 12 us and ready rose at 17 us, over the 16 us limit. The clamp flop is now the second stage of the synchroniser, so the clamp falls at the edge where enable is passed (8 us) and ready at 13 us.

Time reversal in the cosimulation
---------------------------------

With 100 ps delays on the digital bridges, ngspice stopped at ss_cold, ff_cold and ff_hot with "time reversal in Icarus Shim VPI" at the hold edge where ready rises, because the analog solver stepped back after Icarus had already advanced. With 1 ns delays on the input bridge and the cosimulation model the wakeup bench runs at every corner.

Figures read off the simulation's floor
---------------------------------------

At ngspice's default tolerances (reltol 1e-3) the 32-point spectrum of held samples had a floor of -64 dBc to -77 dBc in every bin, so an SFDR3 figure near the 60 dBc limit said nothing about the circuit. The tolerances now sit in the [spice] options of every configuration (first reltol 1e-4, vntol 1e-8, abstol 1e-14, then ten times tighter for the extracted core, see below), and the sfdr bench prints floor_dbc, the largest even bin, which the balanced circuit cancels. The project's row sfdr_floor holds it at or under -80 dBc at every corner. ``make converge`` runs the sfdr bench at every corner with tolerances ten times tighter than the configuration's. At reltol 1e-5 against 1e-4, on the schematic of the closed design, it moved SFDR3 by less than 1 dB at every corner:

=======  ===============  ===============
corner   reltol 1e-4      reltol 1e-5
=======  ===============  ===============
tt       73.45 dBc        73.74 dBc
ss_cold  68.63 dBc        68.78 dBc
ss_hot   71.08 dBc        71.10 dBc
ff_cold  72.64 dBc        72.59 dBc
ff_hot   72.10 dBc        72.91 dBc
=======  ===============  ===============

The 1e-4 figures are from ``signoff run signoff/risetrack.toml`` and the 1e-5 figures from ``make converge``, both before the core was drawn.

Floor of the extracted core at reltol 1e-4
------------------------------------------

With the core simulated from its extracted netlist, the row sfdr_floor failed at ff_cold (-79.0 dBc against -80 dBc) while SFDR3 read 77.7 dBc. The same bench at ff_cold (sfdr, ``signoff sim`` with the configuration's tolerances changed in a copy under build/) gave:

===============================  ===========  ==========
tolerances                       SFDR3        floor
===============================  ===========  ==========
reltol 1e-4, vntol 1e-9,         74.9 dBc     -78.2 dBc
abstol 1e-15
reltol 3e-5, vntol 1e-8,         72.0 dBc     -93.4 dBc
abstol 1e-14
reltol 3e-5, vntol 1e-9,         71.8 dBc     -97.8 dBc
abstol 1e-15
reltol 1e-5, vntol 1e-9,         72.9 dBc     -118.0 dBc
abstol 1e-15
===============================  ===========  ==========

The extracted netlist's many small capacitances need a tighter reltol than the schematic, and the even bins were the floor again, as the row was meant to show. Both configurations now run at reltol 1e-5, vntol 1e-9 and abstol 1e-15, and ``make converge`` checks them at ten times tighter. The 1e-5 run here was made before the last change of the sense capacitor and the three others after it, which moves SFDR3 by a few tenths of a dB at most.

On the extracted core, before the last change of the bias block (see the entry on leakage into the bias masters), ``signoff run signoff/risetrack.toml`` at reltol 1e-5 and ``make converge`` at reltol 1e-6 (vntol 1e-10, abstol 1e-16) gave:

=======  ===============  ===============
corner   reltol 1e-5      reltol 1e-6
=======  ===============  ===============
tt       74.51 dBc        74.80 dBc
ss_cold  67.04 dBc        67.02 dBc
ss_hot   71.63 dBc        71.72 dBc
ff_cold  72.89 dBc        73.16 dBc
ff_hot   72.54 dBc        72.88 dBc
=======  ===============  ===============

The floor stayed at or under -104 dBc in both.

Input device out of saturation at ff_hot
----------------------------------------

At ff_hot SFDR3 was 34.8 dBc. The cascode gate of transconductor A came from a replica that followed the nfet threshold down, while the source of the lvt input device rose, so the input device at the top of the input range had 0.05 V of VDS against 0.09 V of VDSAT. The cascode gates of A and the high level of the quad gates are now vdd. The cascodes stay saturated down to the bottom of the output swing, because their threshold with body effect is above 0.21 vdd + 0.2 V. The cascodes and the quad were widened from 4 um to 12 um, so their gate-source voltage leaves the input devices at least 0.21 V of VDS at the top of the range (the function bench's input_vds_min_v at the time, now judged by the headroom bench) and 0.14 V over VDSAT at every corner (``python3 -m risetrack.sizing.preamp``).

Split tails in parallel with the degeneration
---------------------------------------------

At ss_cold SFDR3 was 60.1 dBc and the held gain moved from -6.5 % (ff_hot) to +8.1 % (ss_cold). The output resistance of the 1 um split tails sat in parallel with the degeneration and changed with the source voltage, which follows the input. DC sweeps of the preamp in track were used to separate the terms. With ideal tails the input devices alone gave -69 dBc, because their own drain voltage moved by 0.4 V over the input range at L = 0.5 um. Tails of 4 um fingers gave -64 dBc at ss_cold, where the tail current still moved by 9 % of the signal current over the swing. The design now has tails of eleven 8 um by 8 um fingers mirrored from one finger of the same size (vbt), input devices of 40 um by 1 um and 517 squares of degeneration. The preamp's static third harmonic is -73.5 dBc (ff_hot) to -86 dBc (tt), and its gain 0.977 (ff_hot) to 1.019 (ss_cold) (``python3 -m risetrack.sizing.preamp``). With the core extracted, whole-macro SFDR3 is now 67.1 dBc (ss_cold) to 74.5 dBc (tt).

Held value drooping at ff_hot
-----------------------------

Settling at ff_hot read 0.076 % against 0.05 %. The held output moved toward common mode by 0.25 mV/us through the whole hold, so the figure measured droop and not settling. At mid-hold the open switch pfet (30 um, 0.15 um long) leaked 95 pA, the clamp pfet 40 pA and the junctions 5 pA to 9 pA each, about 170 pA a side. Both pfets leak by drain-induced barrier lowering. They were lengthened to 0.18 um, with their dummies, and settling at ff_hot became 0.0018 %.

Pedestal from the last switch device to open
---------------------------------------------

The longer switch pfet cost 2 dB of SFDR3 at ss_cold (64.2 dBc). At ss_cold and 1.7 V the bottom of the hold-node window lies where both switch devices barely conduct, and the pedestal there carried a cubic term of -0.03 V/V^3. Runs of the sampler alone with ideal 0.1 ns gate edges showed that the term follows whichever device opens last while it still conducts. Opening the nfet 0.2 ns after the pfet cut the term to +0.006 V/V^3 at ss_cold but raised it to -0.05 V/V^3 to -0.18 V/V^3 at ff_hot, and dummies driven by local inverters of their own switch's gate changed nothing, so neither was kept. Halving the nfet of each gate to 5 um, with a 2.5 um dummy, gave 67.1 dBc at ss_cold and 74.4 dBc at ff_hot, and it was kept.

Hold buffer starved under mismatch
----------------------------------

With the quieter buffer of the noise work (tail of 8 units, folding sources of 5 units a side) three of ten mismatch samples of the sfdr bench at tt fell under 60 dBc, one to 19.4 dBc. In that sample the vbn units gave 1.21 uA and the vbp units 0.89 uA, so the folding sources left 0.05 uA in each cascode, and the buffer slewed at 0.05 V/us. The tail is now 6 units, so the cascodes keep 2 uA a side, and the ten samples read 67.0 dBc to 78.5 dBc.

Wake-up slowed by the tail gates
--------------------------------

The long tails put about 25 pF of gate on vbt, which the 1 uA master charged in some 15 us, so the second acquisition after enable was still 0.4 % short and the wakeup post found no settled output. While clamp is high, ten more fingers of the master now take ten more units of current, so vbt settles in about 2 us at the master's own current density and does not step when clamp falls. Wake-up is 13.55 us at tt and ss_cold. A transient of the bias block with the core (tt and ss_cold, read again at review) shows vbt within 0.23 mV of its final value 2 us after enable. When clamp falls, the charge path's switches pull vbt down by 4.7 mV (tt) and 3.8 mV (ss_cold), and it is back within 0.7 mV 3 us later, before ready. The netlist had claimed a step of about 0.1 mV, an estimate that no run had made. The wakeup_ready_valid row (0.020 % worst) is simulated with this dip. A cleaner release, such as opening the current source before the extra fingers, has not been tried. The dip was removed in a later step (Tail master's dip at the clamp release).

Power-down leakage at ff_hot
----------------------------

Power-down current was 532 nA at ff_hot. Device currents in a split run showed off-state leakage of 0.15 um pfets only: the clock driver's track inverter (366 nA) and its track_b pre-driver (81 nA), the sampler's clamp inverter (45 nA) and the switch of the reference divider (40 nA). A w = 10 um pfet leaks 366 nA at 0.15 um, 1.3 nA at 0.18 um and 0.06 nA at 0.2 um, and its on-current at 0.18 um is 7 % lower. Those pfets are now 0.18 um long. When the mute inverters moved to vdd they held mute at vdd in power-down, which turned the crossed quad on and leaked another 81 nA, so the mute rail is now cut and grounded in power-down.

Mute lag over 10 ns
-------------------

With the quad widened to 12 um the track lag reached 9.3 ns at ss_hot. Mute inverters three times wider made it worse (10.1 ns), because they loaded the last slow stage of the delay chain. Two small buffers now sit between the chain and the mute inverters, and the lags lie between 3.7 ns (ff_cold, hold edge) and 8.7 ns (ss_hot, track edge).

Quieter hold buffer, first attempt
----------------------------------

The per-device noise summary split the 289 uV that the two hold buffers add in hold at tt into the output stage (sink, drive and nulling resistor, 190 uV), the mirror load (133 uV), the input pairs (129 uV), the folding sources (110 uV), the tail (22 uV) and the cascodes (11 uV). Thermal noise dominates every group, because the hold noise is integrated to 1 GHz (the input pair's 1/f part was 4 uV a device), so a larger gate area would do little. The first-stage noise goes as kT/Cc times one plus the gm of the folding sources and of the mirror over the gm of the pair. The tail was raised to 8 unit devices, the folding sources became 5 units a side, the mirror load went from 2/2 um to 1/4 um, and Cc from 1.25 pF to 2.45 pF to keep the unity-gain frequency near 5 MHz. The sink went from 16/1 um (about 9 uA) to 5 units (about 5 uA). At tt the hold noise fell from 288.7 uV to 214.0 uV, the input-referred estimate from 551.3 uV to 515.8 uV, and power from 155.3 uW to 150.5 uW, while settling stayed at 0.0012 %. The buffer's phase margin fell from 87.8 deg to 76.1 deg at tt and from 78.7 deg to 62.8 deg at ff_hot, which left too little margin.

Quieter hold buffer, second attempt
-----------------------------------

The nulling resistor was lengthened from 45 to 55 squares (about 15 kOhm to 18 kOhm), which moves the zero into the left half-plane. The buffer's phase margin became 88.2 deg at tt and 73.6 deg at ff_hot, the hold noise 212.7 uV at tt, and the input-referred estimate 515.3 uV. The output stage then dominated the buffer noise (170 uV at tt): the noise currents of the sink and drive and the voltage noise of the nulling resistor reach the output above the loop bandwidth, where only the 1 pF load filters them, so each is of the order of kT/CL. The tail was later cut back to 6 units for mismatch (see the entry on the starved buffer).

Quieter bleeds, not kept
------------------------

After the tail and buffer work the estimate was 498.6 uV at tt, with 389 uV from the tails and 188 uV from the bleeds in track and 221 uV from the buffers in hold (noise bench). The bleeds were made 7 um by 4 um, with the loop's diode and its dummy 1 um by 4 um, so that they carry the same current at a third of the gm. Their part fell to 127 uV and the estimate to 478.8 uV. The lower bleed gm also lowered the gain of the cm loop, so the hold-node common mode settled at 1.27 V instead of 1.32 V at ss_cold, deeper in the switch's dead band, and SFDR3 there fell from 71.1 dBc to 64.6 dBc. The bleeds stay 22 um by 2 um. A quieter bleed needs a cm loop of more gain first.

Tail master's dip at the clamp release
--------------------------------------

Judged against the steady held value of the same input, the first held output after ready was -0.0326 % and -0.0402 % off at tt and -0.0420 % at ss_hot, under the 0.05 % limit by a small margin, and the outputs came within 0.01 % only 8.6 us after ready. The ten boost fingers sat on vbt with their sources on a switched foot. When clamp fell the foot opened, but the fingers went on drawing current from vbt until their sources had risen by about a quarter of a volt, which took 0.33 pC from vbt and pulled it down by 4.4 mV, and the 1 uA master brought it back with a time constant of about 1.3 us. The fingers are now diodes on a node of their own, which an nfet switch joins to vbt while clamp is high, so the switch opens with no current flowing. The boost sources take their gates from vbp through a switch that opens first, and only then are their gates lifted to vdd, so the branch turns off with vbt and vbp already cut off from it. The release now steps vbt by -0.09 mV at tt, every held output from ready onward lies within 0.01 % of the steady value at tt, ss_hot and ff_cold, and the wakeup bench reads 12.95 us at every corner. At ss_cold the first output after the fast wake still reads -0.026 %, about half of it from a start-up transient of the core or the buffers at the release whose cause was not traced. The two attempts and their figures are in doc/wake_dip.rst.

Leakage into the bias masters at ff_hot
---------------------------------------

A read of the bias block after the wake-up change found the switch of the wake-up charge path, a 0.15 um pfet that is off in operation with about 1.3 V across it, leaking 26 nA into the 1 uA tail master at ff_hot (an operating point of the bias block alone). The clamps of vbp and vbpc and the buffer's second-stage clamp are 0.15 um pfets in the same position. All four are now 0.18 um long, and the switch leaks 0.55 nA. The bleed clamp in the drawn core stays at 0.15 um, because the cm loop corrects any error of the bleed current.

Cm loop margin lost on the drawn core
-------------------------------------

With the core extracted, the phase margin of the cm loop in track fell from 67.3 deg to 61.7 deg at ss_cold and ss_hot (stability bench). The sense resistors are drawn as 22 segments, each with its own parasitic capacitance, which adds phase lag near the loop's 570 kHz unity-gain frequency. The MOS capacitor on the sense node, which sets the dominant pole, was widened from 30 um to 50 um under the hold capacitors, at no cost in area. The margin is now 78.9 deg on the schematic and 74.4 deg on the extracted core at ss_cold.

Inner nets not found on the extracted core
------------------------------------------

The function bench first probed the input devices' drains and sources by their schematic paths (xcore.xpreamp.drain_ap). On the extracted core those nets are flat (xcore.xpreamp_drain_ap), and signoff does not map a path two levels below the deck, so the run stopped with 'no such vector'. The bench now probes the extracted names, and a run with --schematic needs a copy of the deck with the schematic's paths, as was done for the README's schematic column.

False hold-edge count in the gate-level sequencer
-------------------------------------------------

The routed sequencer, simulated as the kit's standard cells in a check deck at ngspice's default tolerances (reltol 1e-3, trtol 7), raised ready one period early. ngspice took steps of about 1 ns across the 2 ns clock edges, and the hold-edge counter (flip-flops on the falling edge of clk) took a count at a rising edge. With trtol 1, or with the step held under 0.2 ns, ready rose at the second hold edge after the clamp release, as the RTL does, and the edges agreed within 50 ps. The configuration's tolerances (reltol 1e-5, vntol 1e-9) resolve the edges. With them the wakeup bench raises ready at the second hold edge after the clamp release at both wake-ups and at every corner (the datasheet's wake-up table).

SFDR3 on the limit at a crossed corner
--------------------------------------

The locked corners pair slow transistors with high resistors and fast ones with low. At the crossings (doc/crossed.rst) every block met every row, but the whole macro's SFDR3 at sf, 1.7 V, -40 C with low resistors and capacitors was 60.00 dBc with the core extracted (60.01 dBc at reltol 1e-6) and 59.99 dBc on the schematic. The sampling pfet's pedestal is compressive there because the nfet of the transmission gate is nearly off, and with low resistors the preamp's cubic term adds to it instead of offsetting it. A narrower pfet with larger hold capacitors and longer RE and RL raised that corner to 61.7 dBc on the schematic, but its layout failed DRC and LVS at the first attempt and it was not taken. The case is listed in signoff/pending.

Offset before trim
------------------

The offset's 3-sigma of 37.2 mV (30 samples at tt, core extracted) was broken down by shifting each device group by one kit sigma in the offset bench, with mismatch off, and adding the groups' squares. The bleeds give 20.6 mV, the buffer input pairs 14.6 mV, the buffer folding sources 9.4 mV, the preamp tails 6.1 mV, the load resistors 2.9 mV and the preamp input pairs 2.6 mV, 28.0 mV in all. The same sensitivities applied to the threshold shifts of signoff's 30 draws give 34.8 mV, and follow the samples with a correlation of 0.992, because one draw puts a 4-sigma shift on a bleed.

A first attempt made the bleeds (and their diode and its dummy) 4 um long instead of 2 um. The offset's 3-sigma fell to 20.3 mV (mean -3.0 mV), but the cm loop's phase margin in track fell to 57.8 deg at ss_cold and 59.2 deg at ss_hot, because vbleed carries twice the gate area behind a diode of less gm. That change was not kept. Without the bleeds the other groups still add up to about 19 mV, so the 10 mV of the stretch row also needs the buffer input pairs and folding sources about three times smaller in offset, and the cm loop compensated again for longer bleeds.

A second breakdown shifted every device alone by its kit sigma, so that the devices of a group were no longer shifted together (doc/offset.rst, ``make offset-breakdown``). On the schematic core it gave 27.8 mV of 31.7 mV, with a correlation of 0.998 against signoff's 30 draws, so no large group was missing there. The bleeds gave 20.3 mV, the buffer input pairs 14.6 mV and the buffers' folding sources 9.8 mV. The second attempt sized the buffers for matching: input pairs of 40 um by 2 um in place of 10 um by 0.5 um, and folding sources of 8 um by 4 um fed from a local diode of the same unit, because 6 um by 3 um units on vbp carried half their current and starved the cascodes. With the core extracted the offset's 3-sigma fell to 20.1 mV at tt. The third attempt split each bleed into a fixed part of about 0.44 of the input device's current, mirrored from one tail finger into 12 um by 15 um pfets, and a part trimmed by the cm loop through 20 um by 6 um pfets, with the cm pair's sense side mirrored into vbleed against a fixed sink so that the loop keeps its gain. On the schematic core it gave 9.32 mV (mean -0.75 mV), and the core was drawn again with both parts in common centroid. The trimmed part carries 29 % to 37 % of the bleed over the window, the cm loop keeps at least 70.1 deg of phase margin, and the macro draws about 8 uW more for the new 1 uA references.

Transmission gate at its knee
-----------------------------

At the slow, cold, low-supply corners the hold window (1.14 V to 1.54 V at 1.7 V) starts where the sampling pfet, with its n-well on vdd, has about 0.56 V of source-body voltage. Its threshold then nearly equals the gate drive, and the nfet_01v8_lvt beside it is almost off. The switch bench gave 2.21 kOhm at ss_cold and 3.49 kOhm at sf_cold_1v7 and sf_cold_low_rc against the 1.5 kOhm of the window's budget, and undersampled at 29/32 of fs the whole macro gave 65.5 dBc at ss_cold (extracted core) and 59.3 dBc at sf_cold_low_rc (schematic), where the pfet's pedestal and the tracking lag made most of the third harmonic. The pfet and its dummy were moved into an n-well of their own per side, which two small pfets tie to the preamp output in track and to vdd in hold. The worst on-resistance became 960 Ohm (sf_cold_1v7) and the core's SFDR3 at least 65.0 dBc in both zones at every locked and crossed corner (schematic). A well left on the preamp output in hold as well forward-biased the hold-side junction, and at ss_hot the held value drifted 1.3 mV in a hold (61.9 dBc), which is why the well goes to vdd in hold. The attempts and their figures are in doc/window_switch.rst.

Preamp headroom at the edges of the input common mode
-----------------------------------------------------

Run at an input common mode of 0.9 V and 1.1 V, the macro gave 54.1 dBc at ss_cold and 0.9 V and 57.1 dBc at ss_hot and 1.1 V (extracted core, ``make window``), and less in the second zone. At 0.9 V the tails sit near the edge of saturation at the bottom of the input range, and their drain dependence gives an expansive third harmonic, although their VDS - VDSAT is still 98.6 mV. At 1.1 V the input devices keep 40.8 mV at the top of the range at ss_hot. A first attempt widened the input pairs to 80 um and the cascodes and quad to 72 um, which met both headroom budgets but left the second zone under 60 dBc at both edges and cost 3.6 dB at the nominal input. Cascodes in isolated p-wells lost their own margin at 1.9 V. A second attempt with wider tail fingers cut the in-phase term but tripled the lag term with the tails' gate area. A third attempt with a tail unit of 16 um by 4 um (the old gate area at four times the W/L) and 50 um input pairs reached at least 61.0 dBc in both zones at both edges on the schematic, against an aim of 63 dBc. It was kept as the candidate for the next redraw of the core (doc/window_headroom.rst). Run again on the split-bleed netlists with every finger of the tail master on its unit, it still meets 60 dBc at the two locked edges (60.7 dBc at worst), but at CM 1.1 V it reads 58.6 dBc at sf_hot_1v7 and 59.3 dBc at ff_hot_1v7 in the second zone (schematic core), where the landed design reads 53.0 dBc and 51.9 dBc with the core extracted. Its sizes alone do not close the top edge at the hot crossed corners at 1.7 V. A fourth attempt made the cascodes and quad 6 um lvt devices (next notes and doc/window_headroom.rst), and the core is drawn with both.

Model agreement with the clock and hold wire loads
--------------------------------------------------

Adding 50 fF to each clock line and 20 fF to each hold node of the macro lowered the transistors' SFDR3 at tt from 74.5 dBc to 73.3 dBc, while the model, fitted from block runs without the loads, stayed at 76.6 dBc, so the model row read 3.32 dB against its limit of 3 dB. The model's block runs now carry the same loads, and the row read 1.79 dB, then 1.32 dB with the split bleed.

Held gain after the split bleed
-------------------------------

With the split bleed the function bench's held gain error moved by about -2 %, to -1.35 % at tt, -3.12 % at ff_hot and +0.58 % at ss_cold (extracted core, sign-off run), against -0.88 % to +2.28 % before and the window's budget of +-1 %. The sample error stays within its rows (1.62 % at worst against 5 %). The cause was not split between the bleeds' output resistance, the held common mode (1.448 V at tt, against the cm loop's target of 0.79 vdd, 1.422 V) and the trim mirror, and RE was not trimmed again, because the headroom candidate changes the input pairs and RE anyway. In the same run the worst of the ten mismatch samples of SFDR3 at tt fell from 70.5 dBc to 64.5 dBc, which was not traced either. The gain budget stands in signoff/pending.

Undersampled floor at a 100 ns maximum step
-------------------------------------------

With the maximum time step of every record raised from the print step (5 ns) to 100 ns, the undersampled record's floor at tt rose from -99.3 dBc to -96.8 dBc, a move of 2.6 dB against a tenth of its 19.3 dB margin to the -80 dBc limit. Its SFDR3 moved by 0.04 dB. The 29/32 tone moves twice as fast in track as the 15/32 one, and the even bins show the difference of the step points. At 50 ns the floor read -99.6 dBc at tt and -101.2 dBc at ff_hot for 4 % more time than at 100 ns, so the undersampled record runs at 50 ns and the sfdr record stays at 100 ns (README, CI time).

Tail unit written as an expression
----------------------------------

When every finger on vbt took its width and length from one tail unit as netlist expressions, the stability bench at ss_cold moved from 70.1155 deg to 70.1217 deg, with every size unchanged. In the HSPICE-compatible mode that signoff runs ngspice in, a length written as an expression that lands on a bin edge of the kit (4 um or 8 um) picks the shorter bin, where the same length written as a number picks the longer one. The two bins agree at tt and differ by 8 uV to 19 uV of threshold at the ss and ff corners, so the schematic master xdiodetail and the drawn tails, which the extraction writes as numbers, sit in different bins by that much. The effect is about 2e-4 of the tail current and was kept, with a note in the tail unit's netlist. The mismatch draws of the schematic master and wake-up diode follow their bin as well, so with the same seeds the offset's 30 samples at tt moved by up to 0.35 mV each and its 3-sigma spread from -9.41 mV to 9.05 mV became -9.43 mV to 9.13 mV (with the KLU solver or without it, the same to the last printed digit), and the worst of the ten SFDR3 samples at tt moved from 64.5 dBc (sample 3) to 67.5 dBc. These are other draws, not a better circuit. The candidate's 4 um unit sits on a bin edge as well.

Sequencer flow under a parallel make
------------------------------------

With ``make test`` running the two sign-offs side by side under ``make -j``, the sign-off's flow bench failed at tt: the stock flow's makefile stopped with "No rule to make target ... 2_1_floorplan.sdc". The flow script's make inherited the calling make's job server through MAKEFLAGS and ran the stock flow's steps in parallel, which its makefile does not allow. flow/run.py now calls the stock flow without MAKEFLAGS, MFLAGS and MAKELEVEL, and the flow runs as before under ``make -j`` (clean clone, routed with the same slacks).

Longer tail unit for the offset
-------------------------------

With the headroom candidate's tail unit of 16 um by 4 um the tails became the largest group of the offset breakdown (7.29 mV of 10.68 mV at tt, schematic core), because their current mismatch grows with their gm/ID. A unit of 16 um by 6 um cut their share to 5.63 mV and kept 122.8 mV of tail margin at ss_cold, but at ss_cold with CM 0.9 V the whole macro read 60.1 dBc (+288, +269j uV) in the first zone and 55.2 dBc (+301, +624j uV) in the second, against 61.2 dBc and 61.1 dBc at 4 um. Near the edge of saturation the tails' gate-drain capacitance grows toward half the gate's, so the larger gate loads the source nodes with a capacitance that follows the swing. The unit stays at 16 um by 4 um, and the offset was taken back in the hold buffers and the preamp loads (doc/offset.rst).

Wide cascodes and quad in the drawn core
----------------------------------------

The core drawn with the candidate's cascodes and quad (72 um nfet_01v8 in four fingers of 18 um) carried about 60 fF of wiring on each preamp output, against 33 fF in the landed drawing, because the long drain columns couple to the source columns and gate bars beside them. The core alone lost 3.7 dB to 8.2 dB of SFDR3 against the landed drawing, and in the whole macro SFDR3 at ss_cold with CM 0.9 V read 59.2 dBc (+441, -38j uV), under the limit, where the schematic gives 61.2 dBc. The fourth attempt replaced those devices by nfet_01v8_lvt of 6 um by 0.5 um in two fingers, which keep about the same VGS with a twelfth of the gate area, and the drawn outputs carry about 32 fF each.

Hold buffer overshoot in track
------------------------------

With the redrawn core, one of the ten mismatch samples of the sfdr bench at tt (sample 4) read 39.7 dBc with a floor of -38.8 dBc. At each full-scale step of the hold node in track, the buffer's output stood still for about 0.35 us and then fell 0.55 V below its input, and it was still recovering at the hold edge. While the first stage slews, its full folding current (5 uA) flows through the Miller capacitor into the output, and the output's sink carried only 5 uA, so the output could not fall until the second stage's gate reached the rail, and it then overshot. The input pair's gate capacitance carried that excursion onto the hold node, which the preamp drives through about 45 kOhm. The landed buffer, run with the same draws, read 40.9 dBc, so the fault was in the buffer's design and was only exposed by the new draws. Every sink now has ten units (10 uA), twice the folding current, and the same sample reads 70.7 dBc (70.0 to 71.7 dBc over the ten samples of the sign-off run). The macro draws about 20 uW more (178 uW at tt).

Mute edges with the larger quad
-------------------------------

The candidate's quad gates (72 um each, two on each of mute and mute_b) slowed the mute inverters, and the mute bench's track-edge lag rose to 9.31 ns at ss_hot against the 10 ns limit (schematic). The mute inverters and their taper were widened (16 um and 8 um, and 4 um and 2 um), which gave 8.99 ns. A wider mute rail switch gained only 0.13 ns more and was not kept, because it would leak in power-down. The quad of the fourth attempt is a twelfth of that gate area.

Noise within the power budget
-----------------------------

Each attempt ran on a copy of the tree (build/attempts/NAME, the files of commit 914426d with the routed sequencer's netlist) with the preamp's or the buffer's netlist changed, and with the core as a schematic, because the drawn core does not change here. Each was judged at tt by these commands, run in the copy:

``signoff sim signoff/risetrack.toml noise --corner tt --samples 0 --schematic --out build/noise_tt -j 1``

``signoff sim signoff/risetrack.toml power --corner tt --samples 0 --schematic --out build/power_tt -j 1``

``signoff sim signoff/risetrack.toml sfdr --corner tt --samples 0 --schematic --at cm=1.0 --out build/sfdr_tt -j 1``

and, where a loop changed, ``signoff sim signoff/risetrack.toml stability --corner tt --samples 0 --schematic --out build/stability_tt -j 1``. The reference is the same set on this branch's tree: 496.6 uV, 178.12 uW, SFDR3 75.87 dBc, buffer margin 90.9 deg and cm loop margin 77.3 deg with 11.2 dB of loop gain. The aim is 350 uV at tt with power near 150 uW. No attempt improved the noise by more than 30 uV, so none was run at the window's edges, and none met the aim, so none was kept. The analysis behind them is in doc/noise.rst.

==========================================  ===========  =========  ==========  =====================================
attempt                                     noise        power      SFDR3       other
==========================================  ===========  =========  ==========  =====================================
reference                                   496.6 uV     178.12 uW  75.87 dBc   track gain 0.995
1. resistive fixed bleeds                   506.8 uV     176.31 uW  52.96 dBc   track gain 0.919
2. as 1, trimmed bleeds degenerated         500.0 uV     176.10 uW  53.77 dBc   track gain 0.924
3. nulling resistor halved                  483.0 uV     178.12 uW  75.80 dBc   buffer margin 66.4 deg (59.8 at ff_hot)
4. buffer mirror loads twice as long        495.2 uV     178.11 uW  75.75 dBc   buffer margin 82.0 deg
5. attempts 2, 3 and 4                      485.4 uV     176.10 uW  53.78 dBc   track gain 0.924
6. both bleed parts degenerated             488.5 uV     177.65 uW  72.21 dBc   cm loop gain -6.3 dB
7. nulling resistor a quarter               491.0 uV     178.12 uW  75.85 dBc   buffer margin 51.9 deg
8. compensation through the cascode         783.4 uV     stopped    stopped     buffer margin -162.8 deg
9. attempts 3, 4 and 6                      475.5 uV     177.65 uW  72.19 dBc   cm loop gain -6.3 dB
10. attempts 3 and 4, fixed bleeds          482.0 uV     177.90 uW  70.93 dBc   buffer margin 59.2 deg
    degenerated
==========================================  ===========  =========  ==========  =====================================

Resistive fixed bleeds
~~~~~~~~~~~~~~~~~~~~~~

The bleeds give 132 uV in track on the schematic, and a resistor of the same current makes 4kT/R of noise current where a pfet makes gamma 4kT gm. The four fixed bleed pfets were replaced by res_high_po of 0.35 um by 142 um (about 142 kOhm, 4.8 uA across the bleed's 0.69 V) from vdd to each drain node, and the fixed bleed's reference and diode were removed (attempt 1, build/attempts/a1_resistive_fixed_bleeds). The bleeds fell to 105 uV and the track noise at the hold nodes to 385.5 uV, but the track gain fell from 0.995 to 0.919, so the input-referred figure rose to 506.8 uV, and SFDR3 fell to 52.96 dBc. The drain node is the cascode's source, whose 1/gm (about 12 kOhm) is not small against 142 kOhm, so the resistor takes about 8 % of the signal current, and that share follows the cascode's gm as it moves with the signal. A pfet bleed has megohms of output resistance and takes none. Degenerating the trimmed bleeds as well (attempt 2, a2_degenerated_bleeds, 100 kOhm under each trimmed bleed and 357 kOhm under the trim mirror's master) brought the bleeds to 66 uV without repairing gain or SFDR3.

Degenerated pfet bleeds
~~~~~~~~~~~~~~~~~~~~~~~

To keep the bleeds' output resistance, both parts stayed pfets with source resistors (attempt 6, a6_degenerated_pfet_bleeds): 46 kOhm under each fixed bleed (gm Rs near 1, as much as its 0.69 V of VSD leaves over a VDSAT of 0.36 V) and 258 kOhm under its diode, 100 kOhm under each trimmed bleed (gm Rs near 3) and 357 kOhm under the trim master. The track gain held (0.995) and the bleeds fell from 132 uV to 76 uV, for 488.5 uV in all, 8 uV less. The degeneration divides the transconductance of the trimmed part, which carries the cm loop, by about four, and the loop gain at 10 Hz fell from 11.2 dB to -6.3 dB, so the loop no longer reaches unity gain and holds no common mode. Degenerating the fixed bleeds alone (attempt 10, a10_fixed_degenerated_buffer, with attempts 3 and 4) kept the loop but took 0.22 V from their VSD (0.47 V against a VDSAT of 0.36 V) and cost 5 dB of SFDR3 (70.93 dBc), for 14.6 uV less noise.

Buffer nulling resistor
~~~~~~~~~~~~~~~~~~~~~~~

The nulling resistor gives 80 uV per buffer in hold, a share that grows with Rz gm2. Halving it to 22.5 um, about 7.5 kOhm (attempt 3, build/attempts/a3_buffer_nulling), took the hold noise from 261.3 uV to 236.4 uV and the input-referred figure to 483.0 uV, with power and SFDR3 unchanged. The zero moves up as Rz approaches 1/gm2 (6.4 kOhm), so the buffer's phase margin fell from 90.9 deg to 66.4 deg at tt, from 98.6 deg to 74.1 deg at ss_cold and from 81.4 deg to 59.8 deg at ff_hot, under the 60 deg limit (the stability command with ``--corner C``, 69.3 deg at ss_hot and 63.7 deg at ff_cold). A quarter (attempt 7, a7_buffer_nulling_quarter, 11.25 um) gave 51.9 deg at tt, under the 60 deg limit, and a hold noise of 252.2 uV, more than attempt 3. Attempt 3 keeps power and SFDR3 at tt but not the margin at ff_hot, and its 13.6 uV are a tenth of the 146.6 uV between the schematic's figure and the aim. A length between 22.5 um and 45 um, which would trade the two, was not tried.

Buffer mirror loads
~~~~~~~~~~~~~~~~~~~

The mirror loads give 55 uV per buffer. Doubling their length to 11.2 um (attempt 4, a4_buffer_mirrors) lowered their gm and their share to 59 uV for both buffers, but the hold noise fell only from 261.3 uV to 259.0 uV (495.2 uV in all), because the input pair, the folding sources and the output stage are untouched. With the halved nulling resistor and degenerated fixed bleeds (attempt 10) the longer mirrors' node added enough phase lag to bring the buffer's margin to 59.2 deg at tt.

Compensation through the cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Compensation from the output into the folding cascode's source (fold_p) needs no nulling resistor. Attempt 8 (a8_buffer_cascode_compensation) moved the 2.45 pF Miller capacitor there and removed xnull. The buffer's loop crossed unity at 59 MHz with a margin of -162.8 deg, so the buffer is unstable, and the noise read 783.4 uV. The power and sfdr runs were stopped after 3.5 CPU-minutes each, because their transients hardly advanced.

All steps together
~~~~~~~~~~~~~~~~~~

Attempt 5 (a5_combined) joined the resistive and degenerated bleeds of attempt 2 with the halved nulling resistor and the longer mirror loads and gave 485.4 uV with the gain and SFDR3 of attempt 2. Attempt 9 (a9_best_combined) joined the degenerated pfet bleeds, the halved nulling resistor and the longer mirror loads and gave 475.5 uV, 21.2 uV under the reference, with a broken cm loop. Every attempt left power between 176.1 uW and 178.1 uW. The figures agree with the tails' floor in doc/noise.rst: the tails' 370 uV on the hold capacitors lies above the aim by itself, and only a larger Chold with a lower RL and more current in the tails, the bleeds and the buffers would lower it, which costs power at the rate that doc/noise.rst gives for 150 uV. Within the power budget the aim of 350 uV is not reached, and the 150 uV stretch row stays unmet.

Outputs above vdd in power-down
-------------------------------

Powered down from operation, both outputs rose above vdd and stayed there: the wakeup bench, whose enable falls at 46 us with a held differential output of 0.4 V, read the higher output 0.46 V (ff_hot) to 0.66 V (ss_cold) above vdd through the 10 us of power-down that follow, and 2.51 V at ff_cold (row powerdown_outputs, core extracted, before the fix). In power-down xoff lifts each buffer's stage1 from about 0.75 V to vdd, while the sinks and xdrive turn off and leave the output floating. The Miller capacitor (about 2.45 pF) carried that step of about 1 V onto the output, whose own capacitance is the 1 pF load and some 30 fF of wire, and only junction leakage discharged it, by well under 1 mV/us. The powerdown bench starts from a power-down operating point, where the outputs sit near 0.17 V, and the wakeup post read only the differential output after enable, so no row saw it. Each buffer now has an inverter on bias_en and an nfet_01v8_lvt (1 um by 0.15 um) that pulls its output to vss in power-down. It is stronger than xoff, so the output rises by at most 0.3 mV (tt, ss_cold, ff_cold, a copy of the wakeup bench cut short to 36 us) before it falls from its held level, and it is within 1 mV of vss 0.3 us after the enable fall. The row now reads 142 mV (ss_cold) to 165 mV (ff_hot) below vdd, within a millivolt of the held output at the enable fall.

The pull-down was first an nfet_01v8 of the same size. With it a copy of the wakeup bench cut short to 36 us had not finished after 10 CPU-minutes at ff_cold, where the old buffer ran it in under 4 minutes, and its first 4 us, in power-down from the operating point, took over 300 s at ss_cold and ff_cold and under 9 s at ss_hot and ff_hot. The nfet_01v8_lvt ran the same 36 us in 100 s to 125 s at every corner. The powerdown bench, which holds the macro in power-down for 30 us with the clock running, then stalled at ff_cold with the KLU solver and was stopped after 7.5 minutes. Its first 5 us at ff_cold took 40 s with KLU on the old buffer and over 300 s on the new one, and 19 s to 20 s with ngspice's own sparse solver on either. A lone pfet holding an unused node at vdd, added to the old buffer, stalled it in the same way, and a 1 MOhm resistor in its place ran faster than the old buffer (17 s), so it is KLU's solution of the floating power-down nodes at the cold corners, where almost no leakage defines them, that fails to converge, and a small change of the netlist can tip it. The powerdown bench now runs with the sparse solver (61 s to 89 s a corner, five runs side by side).

The three new devices of each buffer moved the later mismatch draws of the fixed seeds, and the offset's stretch row went from -9.06 mV to 9.33 mV (mean +- 3-sigma of 30 samples at tt, core extracted) to -10.92 mV to 11.16 mV, outside its +-10 mV. A copy of the tree with the pull-down's drain moved from the output to an unconnected node, so that every draw stays and the pull-down does nothing, gave 11.16138 mV against 11.16139 mV (``signoff sim signoff/risetrack.toml offset --corner tt --samples 30``), so the move is the draws and not the circuit. The worst of the ten SFDR3 samples went from 69.8 dBc to 70.5 dBc in the same way. The device breakdown's 9.86 mV (doc/offset.rst) lies 0.14 mV inside the row, and the row stands in signoff/pending.
