Core layout
===========

The core (preamp and sampler) is the only drawn block of risetrack. layout/core.py draws it with gdstk into build/gds/core.gds, and layout/plot.py renders doc/core_layout.png from that file. Every device's width, length and finger count sits in one table at the top of the script, so a size change in the schematic is a number change there and a rerun. Resistors are given there by width, length and number of straight segments.

.. image:: core_layout.png

Floorplan
---------

The cell is 149.3 um wide and 159.1 um high, with its axis at x = 75 um. The rows are placed from the bottom up as follows.

=====  ======================================================================================================
row    content
=====  ======================================================================================================
1      the four tails, one a row, with the cm pair and sense switch to their left and the cm tail to their right
2      degeneration resistors, load resistors, input pairs in deep n-well, sense divider
3      cascodes and quad on the axis, bleeds in two mirrored n-wells with the bleed mirror and its power-down
       switch, sense capacitor in the two corners
4      nfet and pfet halves of the transmission gates, clamp and its inverter, well switches of the sampling
       pfets, hold capacitors in the corners
=====  ======================================================================================================

Each row of transistors is a set of diffusion strips with vertical poly fingers. A tap strip with a met1 rail runs along one side of each strip, and the gates of a strip are joined by a poly bar on the other side. Wiring runs in four levels: met1 inside the devices, met2 stubs from each terminal, met3 tracks in the channels between rows, and met4 spines that join the channels. Only the hold capacitors use met3 and met4 besides the wiring, so the spines pass over the resistor arrays.

The preamp outputs are wired as short as the floorplan allows, with quiet nets between their tracks, because hold-mode SFDR3 falls with their capacitance. On the extracted netlist of an earlier floorplan, with about 50 fF of wiring on each output, the core_sfdr testbench gave 69.6 dBc at tt, and 76.2 dBc with that wiring capacitance removed (all but the part to the hold nodes). The load and sense resistors therefore end at the top of their arrays, next to the quad, and the load resistors sit beside the deep n-well. The outputs now carry about 34 fF of wiring each.

Matching
--------

The input devices of A and B (nfet_01v8_lvt, 40 um by 1 um each) are split into two units of two fingers. The eight units form a common centroid of two rows. The lower row holds A p, A n, B p and B n, and the upper row the same in reverse order, so that the two units of each device are mirrored through the centre of the block. A shorted dummy finger ends each row on both sides. Each unit sits in its own p-well island, ringed by a p-tap that li ties to the unit's source, because the schematic ties each input device's body to its own source. The two islands of one device are joined on met3.

The tails (88 um by 8 um, eleven fingers of 8 um each) are drawn one to a row, A p, B n, B p and A n from the bottom up, so that the two tails of each transconductor lie symmetrically about the middle of the block. The gate bars of neighbouring rows face each other and are strapped on met1. With an odd finger count one end of a row is a drain column, so each row has a shorted dummy at its source end only.

The degeneration resistors of A and B are drawn as 12 segments each, interleaved segment by segment. The load resistors and the two sense resistors are interleaved the same way in their own arrays. The segments of the first resistor of an array are joined on met1 and those of the second on met2, and an even segment count brings both ends of each resistor to one side. Each segment carries the kit model's head resistance, so the extracted resistors are slightly larger than the schematic's single devices.

The cascodes and the quad are two mirrored strips on either side of the axis, and so are the two halves of the bleeds. The transmission gates are mirrored as well, each half in one diffusion with its half-size dummies on the hold node, toward the axis. The well switches are mirrored with them. The pfet that ties a switch well to the preamp output (xwelltrackp, xwelltrackn) is placed on the outer side of its sampling pfet, and the pfet that pulls the well to vdd in hold (xwellholdp, xwellholdn) sits 6 um from the axis in the middle well. The two hold capacitors (27 um by 27 um) are mirrored in the top corners, and the sense capacitor is drawn as two fingers of 15 um by 20 um, one in each corner below them.

Wells and guard rings
---------------------

The input pairs sit in a deep n-well with an n-well ring, an n-tap ring on vdd, and n-well strips between the p-well islands. A p-tap guard ring on vss encloses the cell, and the p-tap rails of the nfet rows, all on vss, meet it. The pfet strips sit in n-wells with n-tap rails on vdd. Only vss taps the substrate, because the island taps lie inside the deep n-well.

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

``signoff run signoff/core.toml --only drc,lvs,pex`` reports no violation in the KLayout deck or in Magic's full rules, an LVS match of 51 devices and 16 ports, and 1287 fF of wiring capacitance (core.wiring_fF). The area figure, core.area_um2, is 23740 um2. The wiring puts about 7.6 fF between each hold node and its preamp output, across the open switch, and about 1.1 fF between each hold node and its switch well. Each switch well carries about 11 fF of wiring and well capacitance, 0.7 fF of it to the preamp output.

The testbench benches/core_sfdr.sp drives the core alone with the tone of the sfdr testbench through 1 kOhm per side. The clock driver and the bias block are their netlists, with an estimated wire load of 50 fF on each net from the clock driver. Each hold node carries 20 fF of wire and a kit MIM of 4 um by 4 um for the buffer input. The table gives its figures on the extracted core from ``signoff run signoff/core.toml -j 2`` at reltol 1e-5, which ended SIGNOFF PASS.

=========  ===========  ==========
corner     sfdr3_dbc    floor_dbc
=========  ===========  ==========
tt         75.4         -104.2
ss_cold    74.8         -100.2
ss_hot     72.9         -107.0
ff_cold    73.2         -103.6
ff_hot     71.8         -106.2
=========  ===========  ==========

Most of what the drawing costs against the schematic comes from wiring capacitance on the preamp outputs. The output wires were shortened and separated to about 34 fF each, with 3.2 fF between the two. The macro's feedthrough, -112 dB to -115 dB on the extracted core before the switch wells were split, comes from the 7.6 fF across each open switch, which the split left unchanged.

The planted fault tests/faults/fault_dropped_switch.patch leaves the n-side nfet of the transmission gate out of the script, and ``signoff run signoff/core.toml --only faults`` reports it caught by LVS.
