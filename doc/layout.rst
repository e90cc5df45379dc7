Core layout
===========

The core (preamp and sampler) is the only drawn block of risetrack. layout/core.py draws it with gdstk into build/gds/core.gds, and layout/plot.py renders doc/core_layout.png from that file. Every device's width, length and finger count sits in one table at the top of the script, so a size change in the schematic is a number change there and a rerun. Resistors are given there by width, length and number of straight segments.

.. image:: core_layout.png

Floorplan
---------

The cell is 149.3 um wide and 243.6 um high (36,363 um2), with its axis at x = 75 um. The rows are placed from the bottom up as follows.

=====  ======================================================================================================
row    content
=====  ======================================================================================================
1      fixed and trimmed bleeds in one n-well, with the fixed bleed's diode and power-down switch beside the
       lowest row
2      the four tails, one a row, with the cm pair and sense switch to their left and the cm tail to their
       right, and the fixed bleed's reference and the trim mirror's sink at the two ends of the third row
3      degeneration resistors, load resistors, input pairs in deep n-well, sense divider
4      cascodes and quad on the axis, the bleed power-down switch to their left and the trim mirror with the
       cm load to their right, each in its own n-well, sense capacitor in the two corners
5      nfet and pfet halves of the transmission gates, clamp and its inverter, well switches of the sampling
       pfets, hold capacitors in the corners
=====  ======================================================================================================

Each row of transistors is a set of diffusion strips with vertical poly fingers. A tap strip with a met1 rail runs along one side of each strip, and the gates of a strip are joined by a poly bar on the other side. Wiring runs in four levels: met1 inside the devices, met2 stubs from each terminal, met3 tracks in the channels between rows, and met4 spines that join the channels. Only the hold capacitors use met3 and met4 besides the wiring, so the spines pass over the resistor arrays.

The bleeds are placed at the foot of the cell, below the tails, so that the preamp outputs keep the length they had. The drain spines of the input devices (x = 96 um to 98.1 um) and the spines of vbleed, bleed_fixed, bias_en and vdd reach down to them instead. The rows of the foot are drawn in pairs whose gate bars face one channel. The lower row of a pair is wired to the lower half of that channel and the upper row to the upper half, so the stubs of the two rows never cross.

The preamp outputs are wired as short as the floorplan allows, with quiet nets between their tracks, because hold-mode SFDR3 falls with their capacitance. On the extracted netlist of an earlier floorplan, with about 50 fF of wiring on each output, the core_sfdr testbench gave 69.6 dBc at tt, and 76.2 dBc with that wiring capacitance removed (all but the part to the hold nodes). The load and sense resistors therefore end at the top of their arrays, next to the quad, and the load resistors sit beside the deep n-well. The routed part of each output is about as long as in the drawing with 12 um cascodes and quad, and each output carries about 32 fF of wiring. With 72 um cascodes and quad in four fingers the outputs carried about 60 fF, because the long drain columns coupled to the source columns beside them (doc/failures.rst).

Matching
--------

The input devices of A and B (nfet_01v8_lvt, 50 um by 1 um each) are split into two units of two fingers of 12.5 um. The eight units form a common centroid of two rows. The lower row holds A p, A n, B p and B n, and the upper row the same in reverse order, so that the two units of each device are mirrored through the centre of the block. A shorted dummy finger ends each row on both sides. Each unit sits in its own p-well island, ringed by a p-tap that li ties to the unit's source, because the schematic ties each input device's body to its own source. The two islands of one device are joined on met3.

Every finger on vbt is one tail unit, 16 um wide and 4 um long, which layout/core.py reads from spice/tail_unit.spice as the netlists do. The script sets only the finger counts: eleven for each tail, two for the cm tail and one each for xbleedref and xcmsink.

The tails (176 um by 4 um, eleven fingers) are drawn one to a row, A p, B n, B p and A n from the bottom up, so that the two tails of each transconductor lie symmetrically about the middle of the block. The gate bars of neighbouring rows face each other and are strapped on met2 over a p-tap strip on vss between them. That strip is needed because a 16 um finger tapped from one side only would reach past the 15 um of rule LU.2. With an odd finger count one end of a row is a drain column, so each row has a shorted dummy of 16 um by 4 um at its source end only.

The reference of the fixed bleed (xbleedref) and the sink of the trim mirror (xcmsink) are one finger of the tail unit each, 16 um by 4 um. They are drawn in their own diffusions at the two ends of the B p tail row, at its height and with its gate bar, xbleedref on the left and xcmsink mirrored on the right. Each has a shorted dummy on its outer side and its drain toward the tails, as the tails have at their source ends.

The degeneration resistors of A and B (1 um by 537 um) are drawn as 12 segments of 44.75 um each, interleaved segment by segment. The load resistors (1.5 um by 205.5 um, four segments each) and the two sense resistors are interleaved the same way in their own arrays. The segments of the first resistor of an array are joined on met1 and those of the second on met2, and an even segment count brings both ends of each resistor to one side. Each segment carries the kit model's head resistance, so the extracted resistors are slightly larger than the schematic's single devices.

Each bleed is split into two units, and each unit is two fingers about its own drain column with vdd on both outer columns, so that neighbouring units share a source column. The units of one row sit in one diffusion, and a shorted dummy of the row's own length ends it on both sides.

============================  ==================  =============================================================
devices                       unit                placement
============================  ==================  =============================================================
xbleedfixedap, an, bp, bn     2 fingers of 3 um   four rows of two units, A p and A n, B p and B n, B n and B p,
                              by 15 um            A n and A p from the bottom up
xbleedap, an, bp, bn          2 fingers of 5 um   two rows of four units above them, A p, A n, B p and B n,
                              by 6 um             then the reverse
============================  ==================  =============================================================

The two units of each bleed are thus mirrored through the centre of their rows, as the units of the input devices are. The halves of the fixed rows' channels are given equal track counts, so the rail between their two pairs is the centre of the four rows. The fixed bleeds take four rows rather than two, because a row of four of their units with full-length dummies would be about 153 um long, wider than the cell.

The fixed bleed's diode (xbleedfixeddiode, 2.14 um by 15 um) and its power-down switch (xbleedfixedoff) sit right of the lowest fixed row, in the same n-well and with the same gate orientation. The switch's drain is strapped to the diode's on met1, because its gate stub leaves no room for a second stub.

The trim mirror (xbleeddiode, xcmmirror) and the cm comparator's load (xcmload) are two fingers of 2.8 um by 6 um each, drawn alike in one diffusion right of the quad, with xcmload and xcmmirror side by side. The n-tap rail of their well is strapped up to channel c3 at the end next to the quad, because the right hold capacitor reaches down over the far end. The power-down switch of vbleed (xbleedoff) sits in the mirrored place left of the quad. The vbleed gate stub of xbleeddiode comes down next to the quad, so that its track in channel c2 runs between the two preamp outputs.

The cascodes and the quad (nfet_01v8_lvt, 6 um by 0.5 um each) are two mirrored rows of three devices on either side of the axis, xcasp, xstraightp and xcrossp from the left toward the axis and xcrossn, xstraightn and xcasn from the axis to the right. Each device is two fingers of 3 um in its own diffusion, with its drain (a preamp output) on the middle column and its source on the two outer ones, as the schematic's drain and source areas assume, and each carries its own lvtn implant. They sit in the substrate, tapped by the vss rail of channel c2, and one nsdm covers each row of three, because the 0.3 um gaps between the diffusions are narrower than the nsdm spacing rule. The transmission gates are mirrored as well, each half in one diffusion with its half-size dummies on the hold node, toward the axis. The well switches are mirrored with them. The pfet that ties a switch well to the preamp output (xwelltrackp, xwelltrackn) is placed on the outer side of its sampling pfet, and the pfet that pulls the well to vdd in hold (xwellholdp, xwellholdn) sits 6 um from the axis in the middle well. The two hold capacitors (27 um by 27 um) are mirrored in the top corners, and the sense capacitor is drawn as two fingers of 25 um by 20 um, one in each corner below them.

Wells and guard rings
---------------------

The input pairs sit in a deep n-well with an n-well ring, an n-tap ring on vdd, and n-well strips between the p-well islands. A p-tap guard ring on vss encloses the cell, and the p-tap rails of the nfet rows, all on vss, meet it. The tail rows are tapped on both sides, by their rails and by the strip between facing gate bars. The pfet strips sit in n-wells with n-tap rails on vdd. All the bleed rows share one n-well of 132 um by 50 um, with an n-tap rail on vdd below the lowest row, above the highest and between neighbouring pairs of rows, each rail strapped to the vdd spine at x = 34.5 um. Only vss taps the substrate, because the island taps lie inside the deep n-well.

The sampling pfets are the exception. Each sampling pfet, its dummy and its xwelltrack pfet share an n-well island on their own net (wellp or welln). The island is tapped by a vertical n-tap column on the outer side of the switch, 1.2 um from its diffusion, and the tap is strapped on met1 to the drain of the xwelltrack pfet. The well net reaches its xwellhold pfet on a met3 track of channel c5, which carries the switch gates and no hold net. The clamp pfet, the clamp inverter's pfet and both xwellhold pfets share the middle n-well on vdd. Its n-tap covers that well only, and its met1 rail runs on from x = 34 um to 116 um, so the vdd spine at x = 34.5 um still lands on it. Each island is 1.64 um from the middle well, against the 1.27 um of rule nwell.2a, and the script asserts that spacing.

Ports
-----

Every port of the subcircuit ``core`` is labelled on metal in the top cell, with the subcircuit's names.

=========================================================  ===================
port                                                       labelled on
=========================================================  ===================
vss                                                        met1 guard ring
vdd, inp, inn, holdp, holdn, bias_en                       met4 spine
track, track_b, clamp, mute, mute_b, vbt, vref, sense,     met3 track
trim
=========================================================  ===================

The cm loop is closed outside the core, sense to trim, as in the macro.

Status
------

``signoff run signoff/core.toml`` ends SIGNOFF PASS. It reports no violation in the KLayout deck or in Magic's full rules, an LVS match of 60 devices and 16 ports, and 2448 fF of wiring capacitance (core.wiring_fF). The area figure, core.area_um2, is 36363 um2. The wiring puts about 7.6 fF between each hold node and its preamp output, across the open switch, and about 1.1 fF between each hold node and its switch well. Each switch well carries about 11 fF of wiring and well capacitance, 0.7 fF of it to the preamp output.

The preamp outputs carry 31.9 fF (preamp_p) and 30.2 fF (preamp_n) of wiring, with 2.6 fF between the two and about 1.3 fF to each of the three source nets of the devices that drain into each. The drawing with 72 um cascodes and quad in four fingers of 18 um put 61.7 fF and 59.4 fF on them, about 8 fF of it to each of those source nets, and the core alone then read 65.9 dBc at ss_hot.

The drain nets of the input devices carry 73 fF to 91 fF of wiring each, against 64 fF to 79 fF in the landed drawing, because their spines cross the taller tail rows. The nets of the two inner drain spines (drain_an and drain_bp) carry more than those of the outer ones, which have a neighbouring spine on one side only.

The testbench benches/core_sfdr.sp drives the core alone with the tone of the sfdr testbench through 1 kOhm per side. The clock driver and the bias block are their netlists, with an estimated wire load of 50 fF on each net from the clock driver. Each hold node carries 20 fF of wire and a kit MIM of 4 um by 4 um for the buffer input. The table gives its figures on the extracted core from the same sign-off run, at reltol 1e-5, with the third-harmonic phasor in uV.

=========  ===================  ==========
corner     sfdr3_dbc            floor_dbc
=========  ===================  ==========
tt         73.4 (-38, -75j)     -101.5
ss_cold    73.4 (-31, -80j)     -99.0
ss_hot     69.3 (-64, -117j)    -102.0
ff_cold    74.4 (-54, -51j)     -101.4
ff_hot     69.6 (-85, -92j)     -102.0
=========  ===================  ==========

The drawing at the landed sizes gave 75.7 dBc at tt and 71.2 dBc at ff_hot with the core extracted, and the drawing with 72 um cascodes and quad 69.8 dBc to 71.1 dBc at tt, ss_cold and ff_cold and 65.9 dBc at ss_hot.

The macro's feedthrough, -112 dB to -115 dB on the extracted core before the switch wells were split, comes from the wiring capacitance across each open switch. Neither the split wells, the split bleed nor the present drawing changed that capacitance much.

The planted fault tests/faults/fault_dropped_switch.patch leaves the n-side nfet of the transmission gate out of the script, and ``signoff run signoff/core.toml`` reports it caught by LVS. The fault tests/faults/fault_short_degeneration.patch, which the macro's sign-off plants, draws B's degeneration with 10 of its 12 segments, and LVS reads it as 447.5 um against the schematic's 537 um.
