Input-side headroom over the common-mode window
===============================================

The preamp's input side has to fit two stacks between the input range and the rails. At the bottom of the input range the tail of each transconductor sits under the input device, so its drain-source voltage is the lowest input less the input device's VGS. At the top the input device sits under a cascode (A) or a straight quad switch (B) whose gate is at vdd, so its drain is vdd less the cascode's VGS, and the same cascode drives the preamp output at the bottom of its swing. With the 0.8 Vpp differential input, each input swings 0.2 V about its common mode, so the window of 0.9 V to 1.1 V puts the inputs between 0.7 V and 1.3 V.

The preamp in spice/ and in the drawn core has the third attempt's tails, input pairs and RE and the fourth attempt's cascodes and quad. The third attempt's sizes were first a candidate, simulated with the core as a schematic on a study copy of the netlists (with the switched sampling wells, before the split bleed) together with the two tail-unit fingers outside the preamp that must follow it (xcmtail and xboostdiode). Later sections run the candidate again on the split-bleed netlists, with every finger of the tail master following the unit, and change the cascodes and quad. The figures of the drawn core are in the last section.

Budgets
-------

The budgets of the operating window are taken from the schematic preamp by the testbench benches/headroom.sp. It builds the preamp from spice/preamp.spice with its tail bias from the bias block, fed by a pfet mirror as in the fixture, holds the preamp in track with the cm loop closed, and solves the operating point with each input in turn at the end of the range. A margin is VDS - VDSAT as BSIM4 reports it for the device inside the kit's subcircuit.

=================  ==================================================================  ========
figure             case                                                                limit
=================  ==================================================================  ========
tail_margin_v      least of the four tails, CM 0.9 V, one input at 0.7 V               >= 50 mV
input_margin_v     least of the four input devices, CM 1.1 V, one input at 1.3 V       >= 50 mV
cascode_margin_v   least of the cascodes and straight switches, as input_margin_v      printed
=================  ==================================================================  ========

Each figure is the least over references of 0.9 uA, 1.0 uA and 1.1 uA, and the rows tail_headroom and input_headroom of signoff/risetrack.toml judge the first two. The testbench also prints each figure at each reference (suffixes _nominal_ibias_v, _low_ibias_v and _high_ibias_v), and at 1 uA the preamp output common mode and the trimmed part's share of the bleed at the bottom and the top of the window (output_cm_bottom_v, output_cm_top_v, trim_share_bottom_pct and trim_share_top_pct). When any operating point fails, nothing is printed.

The input and cascode margins share one sum. With the output bottom at 0.79 vdd - 0.2 V and the input top at 1.3 V, their total is 0.79 vdd - 1.5 V + VGS(input) - VDSAT(input) - VDSAT(cascode). Before the first attempt it was 0.12 V to 0.16 V at 1.7 V and hot (sf_hot_1v7, ff_hot_1v7, ss_hot), so widening the cascodes mostly moves margin from the cascode to the input device. The tail margin and the input margin pull VGS(input) in opposite directions.

Sizes
-----

The tails are drawn from a shorter and wider unit, so that they stay in saturation at the bottom of the input range, and the input pairs are narrowed again to give the input devices more margin at the top. RE is trimmed again for unity gain. The cascodes, the quad, the loads, the bleeds and the cm reference divider are as in the first attempt, and every tail still carries eleven units of the 1 uA master current, so the currents are as before (the power testbench was not run).

=================================  ==========================  ==========================  ===============================================
device                             landed                      first attempt               now
=================================  ==========================  ==========================  ===============================================
tails xtailp, xtailn (A and B)     nfet_01v8 88 / 8 um,        as landed                   nfet_01v8 176 / 4 um, eleven fingers of 16 um
                                   eleven fingers of 8 um
tail master xdiodetail (bias)      nfet_01v8 8 / 8 um          as landed                   nfet_01v8 16 / 4 um
input pairs xinp, xinn (A and B)   nfet_01v8_lvt 40 / 1 um     nfet_01v8_lvt 80 / 1 um     nfet_01v8_lvt 50 / 1 um
degeneration xre (A and B)         res_high_po 1 / 517 um      res_high_po 1 / 518 um      res_high_po 1 / 537 um
cascodes xcasp, xcasn              nfet_01v8 12 / 0.5 um       nfet_01v8 72 / 0.5 um       as first attempt, four fingers of 18 um
quad xstraightp/n, xcrossp/n       nfet_01v8 12 / 0.5 um       nfet_01v8 72 / 0.5 um       as first attempt, four fingers of 18 um
=================================  ==========================  ==========================  ===============================================

The new tail unit has the gate area of the old one (64 um2 a finger) at four times its W/L, so it runs at a lower VDSAT without the larger gate that cost the second attempt its lag.

The cascodes and the quad keep their bulk at vss. Their body effect raises their VGS with vdd by about as much as the output common mode (0.79 vdd) rises, so their own margin at the bottom of the output swing holds from 1.7 V to 1.9 V. Tied to their sources in isolated p-wells, they lose 0.15 V to 0.2 V of VGS and reach triode at 1.9 V and hot (first attempt).

Tail unit and the rest of the bias
----------------------------------

Every device whose gate sits on vbt is a finger of the tail master: the tails, the master xdiodetail, the wake-up diode xboostdiode (ten fingers), the cm loop's tail xcmtail (two fingers) and, since the split bleed, the fixed bleed's reference xbleedref and the trim mirror's sink xcmsink (one finger each). Each takes its width and length from one tail unit in spice/tail_unit.spice, which layout/core.py reads as well, so setting the unit there changes all of them. Every figure of the second and third attempts above was simulated with xcmtail and xboostdiode changed with the tails, before the split bleed. With xcmtail left at 16 / 8 um under a 32 / 8 um unit, its current falls to about a quarter of 2 uA, the cm loop can no longer supply the bleeds, and the static sweep below puts the preamp output common mode at 0.91 V instead of 1.32 V at ss_cold. A finger left behind on the split-bleed netlists does the same (see the last section).

Margins
-------

Each entry is the least margin over references of 0.9 uA, 1.0 uA and 1.1 uA, in mV, from ``signoff sim signoff/risetrack.toml headroom --corner C --schematic --samples 0`` (corners/crossed.toml for the crossed corners). The tail margin is least at 1.1 uA, the input margin at 0.9 uA.

=================  ======  ======  ======  ======  =======  =======
corner             tail            input           cascode
                   first   now     first   now     first    now
=================  ======  ======  ======  ======  =======  =======
tt                 166     181     170     184     91       89
ss_cold            118     129     105     118     154      150
ss_hot             164     183     86      102     56       54
ff_cold            162     172     258     271     136      134
ff_hot             209     227     234     250     41       40
ss_cold_1v9        117     128     277     290     143      139
ff_hot_1v7         210     228     65      81      49       48
ss_cold_low_rc     121     131     100     113     180      179
ss_hot_low_rc      167     186     79      95      84       83
ff_cold_high_rc    159     170     263     276     109      104
ff_hot_high_rc     206     225     240     256     13       10
sf_cold_1v7        172     181     92      104     130      126
sf_cold_low_rc     173     183     89      102     144      142
sf_hot_1v7         218     236     70      86      32       30
sf_cold_1v9        170     180     263     276     119      116
sf_hot_1v9         217     235     239     256     24       22
fs_cold_1v7        109     120     101     114     167      164
fs_hot_1v7         155     175     81      97      69       68
fs_cold_1v9        108     120     272     285     157      154
fs_hot_1v9         154     174     250     267     61       60
=================  ======  ======  ======  ======  =======  =======

Both budgets hold at every locked and crossed corner over the reference window, the tail by at least 120 mV (fs_cold_1v9) and the input devices by at least 81 mV (ff_hot_1v7). The cascodes, whose margin is printed and not judged, stay as in the first attempt, down to 10 mV at ff_hot_high_rc and 22 mV at sf_hot_1v9.

SFDR3
-----

SFDR3 of the whole macro with the core as a schematic, from ``signoff sim signoff/risetrack.toml sfdr undersampled --corner C --schematic --samples 0 -j 2`` with ``--at cm=0.9`` or ``--at cm=1.1`` where a CM is given. The third-harmonic phasor (real, imaginary, in uV) follows each figure. The first attempt was run again on the study netlists, with the switched sampling wells and the clock and hold wire loads, at the two edges of the window only.

============  =======  ========  ====================  ====================
bench         corner   input CM  first attempt         now
============  =======  ========  ====================  ====================
sfdr          tt       1.0 V                           72.1 (-80, -56j)
sfdr          ss_cold  1.0 V                           74.2 (-46, -65j)
sfdr          ss_hot   1.0 V                           69.2 (-100, -94j)
sfdr          ff_cold  1.0 V                           71.4 (-100, -37j)
sfdr          ff_hot   1.0 V                           70.0 (-96, -75j)
sfdr          ss_cold  0.9 V     60.4 (+328, +202j)    61.1 (+360, +18j)
sfdr          ff_cold  0.9 V                           78.3 (+45, -17j)
sfdr          tt       0.9 V                           73.7 (+79, -20j)
sfdr          ss_hot   1.1 V     61.5 (-282, -175j)    63.4 (-229, -137j)
sfdr          ff_hot   1.1 V                           68.0 (-129, -82j)
sfdr          tt       1.1 V                           67.9 (-142, -68j)
undersampled  tt       1.0 V                           69.7 (-93, -89j)
undersampled  ss_cold  1.0 V                           71.2 (-72, -84j)
undersampled  ss_hot   1.0 V                           65.8 (-115, -166j)
undersampled  ff_cold  1.0 V                           70.2 (-110, -52j)
undersampled  ff_hot   1.0 V                           66.9 (-113, -133j)
undersampled  ss_cold  0.9 V     57.0 (+272, +498j)    61.7 (+272, +195j)
undersampled  ff_cold  0.9 V                           81.2 (+10, +33j)
undersampled  ss_hot   1.1 V     59.1 (-285, -327j)    61.0 (-237, -256j)
undersampled  ff_hot   1.1 V                           65.3 (-144, -150j)
============  =======  ========  ====================  ====================

Every case run meets 60 dBc in both zones. The least figures lie at the edges of the window: 61.1 dBc (sfdr) and 61.7 dBc (undersampled) at ss_cold and CM 0.9 V, and 61.0 dBc (undersampled) at ss_hot and CM 1.1 V, so the aim of 63 dBc is missed at those three. Against the first attempt on the study netlists, the second zone gains 4.7 dB at the bottom edge and 1.9 dB at the top. At the bottom the quadrature part in the second zone falls from +498 uV to +195 uV, because the tails now stay clear of the edge of saturation, and the in-phase part is unchanged. At the nominal CM the least figure is 65.8 dBc (undersampled, ss_hot), and at tt 72.1 dBc and 69.7 dBc.

Held gain and common mode
-------------------------

The function testbench was run from a copy in build/ that reads the schematic's net names, on the same harness, with ``signoff sim ... --schematic --samples 0`` at tt and ss_cold. The held common mode is the mean of the two hold nodes at the hold centres.

=========  ==================  ===============  ===============  ===============
corner     sample error (%)    gain error (%)   held CM (V)      input VDS (V)
=========  ==================  ===============  ===============  ===============
tt         0.58                -1.15            1.420            0.345
ss_cold    0.71                +1.42            1.327            0.265
=========  ==================  ===============  ===============  ===============

The held gain error at ss_cold falls from +2.25 % (first attempt) to +1.42 %, but tt moves to -1.15 %, so the RE that centres the two has not been found. The hold window's top (held CM plus 0.2 V times the held gain) sits 70 mV below the buffer's top (vdd - 0.1 V) at ss_cold and 82 mV below it at tt, against the 30 mV budget, because the divider is unchanged.

Static sweep of the preamp
--------------------------

To separate the tails from the rest, the preamp of benches/headroom.sp was swept in DC (track, cm loop closed, differential input of +-0.44 V about the CM) at ss_cold and CM 0.9 V, with each variant's netlists copied into a study folder of build/, and the third harmonic of a 0.4 V sine was taken from the transfer curve. Tail variants changed the master and xcmtail with the tails. The sweep has no lag term, so it only ranks the in-phase part.

=====================================  ================  ================
variant (first attempt otherwise)      HD3 (dBc)         real (uV)
=====================================  ================  ================
first attempt, tails 8 / 8 um          -57.0             +578
tails ideal 11 uA sources              -75.5             -64
tail unit 16 / 16 um                   -57.4             +552
tail unit 8 / 4 um                     -57.6             +556
tail unit 16 / 4 um                    -59.8             +437
tail unit 16 / 8 um                    -60.4             +396
tail unit 24 / 8 um                    -62.0             +333
tail unit 32 / 8 um                    -62.9             +301
input pairs 120 / 1 um                 -59.7             +423
input pairs 80 / 0.7 um                -56.8             +596
input pairs 80 / 0.5 um                -55.8             +669
=====================================  ================  ================

With ideal tails the static third harmonic at the bottom of the window falls by 18.5 dB, so the tails' drain dependence is nearly all of it. What counts is the tail unit's W/L (its VDSAT), and less its length. A shorter input device gives no headroom back, because its drain pulls on its current.

Attempts
--------

First attempt: input pairs 80 / 1 um, cascodes and quad 72 / 0.5 um, RE 518 um. Run again on the study netlists it gives 57.0 dBc undersampled at ss_cold and CM 0.9 V and 59.1 dBc at ss_hot and CM 1.1 V, below the limit at both edges. Its variants were run before the switched sampling wells, on the sfdr testbench with the core as a schematic. The margins are from the headroom testbench over all twenty corners and the reference window.

- Cascodes and quad 36 um (two fingers), input pairs unchanged: 62.7 dBc at ss_hot and CM 1.1 V, 55.3 dBc at ss_cold and CM 0.9 V. Margins: input 61 mV, cascode 35 mV, tail 82 mV. The tails are untouched, so CM 0.9 V stays as before.
- Cascodes and quad 48 um (two fingers), input pairs 80 um, RE 518 um: 61.9 dBc at ss_cold and CM 0.9 V, 60.7 dBc at ss_hot and CM 1.1 V, 67.9 dBc at ff_hot and CM 1.1 V. The input margin is 49 mV at ff_hot_1v7, below the budget.
- Cascodes and quad 48 um (four fingers), input pairs 60 um, RE 518 um: 62.0 dBc at ss_hot and CM 1.1 V, 59.0 dBc at ss_cold and CM 0.9 V. The tails get too little of the input's VGS back at CM 0.9 V.
- Cascodes and quad 96 um (eight fingers), input pairs 80 um, RE 518 um: 61.6 dBc at ss_hot and CM 1.1 V, 65.7 dBc at ff_hot and CM 1.1 V. The larger input margin (97 mV at ss_hot) gains nothing, the lag grows, and the cascode margin is 4 mV at ff_hot_high_rc.
- Cascodes and quad 12 um in isolated p-wells tied to their sources (headroom testbench only): the cascode margin is -71 mV at ff_hot, -87 mV at ff_hot_high_rc and -38 mV at ss_hot. Narrower and longer devices (6 um by 1 um, 3 um by 2 um) do no better, because their VDSAT grows with their VGS.

Wider input devices lower the CM 0.9 V error because the tails' drain voltage rises by their lower VGS. The tails set the CM 0.9 V figure. As a diagnostic only, with the 36 um cascodes and the 40 um input pair, holding the tails' drains at a fixed 0.45 V (an ideal current copy of each tail into its source node) raised SFDR3 at ss_cold and CM 0.9 V from 55.3 dBc to 64.4 dBc, and turned the harmonic from +625 + 327j uV to -209 - 99j uV. At the top of the range the input devices' margin is not the whole story. Beyond about 80 mV at ss_hot, more of it leaves the real part near -270 uV while the added width adds lag.

Second attempt, wider tail fingers. Tail unit 32 / 8 um (master, tails and xcmtail alike), input pairs 80 / 1 um, RE 518 um: at ss_cold and CM 0.9 V, sfdr 56.8 dBc (+59, +595j) and undersampled 51.0 dBc (+140, +1155j). The in-phase part falls as the static sweep predicts, but the quadrature part triples with the tails' fourfold gate area. Tail unit 32 / 4 um with input pairs 40 / 1 um: sfdr 62.7 dBc (+257, +180j) and undersampled 57.7 dBc (+241, +497j) at the same corner, the same failure at half the size. Not kept, because the lag at the sources grows with the tails' gate area and doubles in the second zone.

Third attempt, tail unit 16 / 4 um at the old gate area, with the input pairs' width set between the two edges (RE 518 um unless given, all at the named corner and CM):

- input pairs 80 / 1 um: at ss_cold and CM 0.9 V, sfdr 66.0 dBc (+209, -25j) and undersampled 68.5 dBc (+141, +72j); at ss_hot and CM 1.1 V, sfdr 61.1 dBc (-295, -201j) and undersampled 58.4 dBc (-303, -376j). The bottom edge now has room to spare, and the top misses the limit in the second zone.
- input pairs 60 / 1 um: at ss_hot and CM 1.1 V, sfdr 62.1 dBc (-271, -167j) and undersampled 59.6 dBc (-280, -313j).
- input pairs 60 / 1 um with the cm reference divider set for 0.81 vdd at the preamp output (xreftop 928 um, xrefbottom 877 um): at ss_hot and CM 1.1 V, sfdr 62.0 dBc (-270, -174j) and undersampled 59.6 dBc (-268, -327j). The output common mode rises by about 34 mV at 1.7 V, and with it the cascodes' margin, but the figure does not move, so the cascodes do not set the top edge. The divider stays at 0.474 vdd, and the hold window does not move.
- input pairs 40 / 1 um: at ss_hot and CM 1.1 V, sfdr 63.2 dBc (-245, -137j) and undersampled 60.9 dBc (-255, -258j); at ss_cold and CM 0.9 V, sfdr 60.3 dBc (+408, +21j) and undersampled 60.8 dBc (+305, +230j).
- input pairs 50 / 1 um: at ss_cold and CM 0.9 V, sfdr 62.1 dBc (+330, +4j) and undersampled 63.0 dBc (+240, +170j); at ss_hot and CM 1.1 V, sfdr 62.6 dBc (-259, -152j) and undersampled 60.3 dBc (-268, -285j).
- input pairs 50 / 1 um with RE 537 um, kept (figures above). The new tails add about 3 % of static gain, because their conductance carries part of the signal current. The static sweep at tt gives a gain of 0.998 for the first attempt, 1.030 for this candidate with RE 518 um, 1.000 with 536 um and 0.981 with 548 um, so RE is 537 um. The retrim moves about 1 dB from the bottom edge to the top edge.

In the second zone, each 10 um of input width costs the top edge about 0.6 dB and gives the bottom edge 2 dB or more between 40 um and 50 um, and no width tried reaches 63 dBc at both.

Open items
----------

- The bottom edge is still set by the tails. Their in-phase term at ss_cold and CM 0.9 V (+360 uV) is what the static sweep attributes to their drain dependence, and a unit of higher W/L at the same gate area (for example 24 / 3 um) has not been tried.
- The top edge is set by the input devices, not the cascodes. Only narrower input pairs helped it, at the cost of the bottom edge.
- A W/L of 4 puts the tails closer to weak inversion, so their gm and noise rise. The noise testbench (a stretch row) has not been run.

Layout
------

The core is drawn at these sizes by layout/core.py, whose tails, xcmtail, xbleedref and xcmsink follow the tail unit of spice/tail_unit.spice. The changes against the landed core are these, and nothing else in the core changed.

- Tails xtailp, xtailn of A and B: nfet_01v8 176 um by 4 um each, eleven fingers of 16 um by 4 um in place of eleven of 8 um by 8 um. The gate area of each row is unchanged (704 um2). Each row keeps its order (A p, B n, B p, A n from the bottom up) and its shorted dummy at the source end, now 16 um by 4 um. Each row is about half as long and twice as tall as before, and a p-tap strip between facing gate bars keeps every finger within the 15 um of rule LU.2. The drain and source areas are 27.84 um2 each, six stripes of 16 um.
- cm tail xcmtail: two fingers of 16 um by 4 um, to the right of the tails as before.
- Fixed bleed reference xbleedref and trim mirror sink xcmsink: one finger of 16 um by 4 um each, at the two ends of the B p tail row as before.
- Input pairs of A and B: nfet_01v8_lvt 50 um by 1 um each, still two units per device in the common centroid of two rows, each unit 25 um as two fingers of 12.5 um. Each unit keeps its own p-well island in the deep n-well, ringed by a p-tap that li ties to the unit's source, and the two islands of one device are joined on met3. The deep n-well, its n-well ring and n-tap ring, and the n-well strips between the islands grow with the rows.
- Cascodes xcasp, xcasn and quad xstraightp, xstraightn, xcrossp, xcrossn: first drawn as nfet_01v8 72 um by 0.5 um each in four fingers of 18 um, and now nfet_01v8_lvt 6 um by 0.5 um each (fourth attempt), two fingers of 3 um about the drain, in the substrate with the p-tap rail of their strip on vss and no isolated well. The two strips stay mirrored about the axis.
- Degeneration resistors of A and B: res_high_po 1 um wide, 537 um long, still twelve interleaved segments.
- Load resistors xrlp, xrln: res_high_po 1.5 um wide and 205.5 um long in place of 1 um by 137 um, for matching (doc/offset.rst), still four interleaved segments each.
- The routed part of the preamp outputs keeps its length. With the 72 um cascodes and quad each output carried about 60 fF of wiring against 33 fF, because their long columns coupled to their neighbours, and with the 6 um lvt devices it carries about 32 fF (Core layout, Status).

The tail master xdiodetail and the boost diode xboostdiode (16 um by 4 um a finger) are in the bias block, which is not drawn.

Not run
-------

- The candidate without xcmtail and xboostdiode changed: every figure of the third attempt has both changed as above.
- Mismatch (every run used --samples 0), and the power, settling, feedthrough, stability, noise, offset, wake-up and mute testbenches. Offset, stability and wake-up were run on the split-bleed netlists (last section).
- The function testbench at ss_hot, ff_cold and ff_hot.
- The sfdr and undersampled testbenches at the crossed corners and at references of 0.9 uA and 1.1 uA, and the first attempt at the nominal CM on the study netlists.
- The core alone (core_sfdr and its second-zone copy).

The candidate on the split-bleed netlists
-----------------------------------------

The figures above were taken before the split bleed, which added two fingers of the tail master to the preamp (xbleedref and xcmsink). The candidate was run again on the split-bleed netlists with the tail unit set to 16 um by 4 um in spice/tail_unit.spice, so that every finger on vbt follows it:

==========================  ===============  =======  ================
device                      block            fingers  candidate
==========================  ===============  =======  ================
xtailp, xtailn (A and B)    transconductor   11       176 / 4 um
xdiodetail                  bias             1        16 / 4 um
xboostdiode                 bias             10       160 / 4 um
xcmtail                     preamp           2        32 / 4 um
xbleedref, xcmsink          preamp           1        16 / 4 um
==========================  ===============  =======  ================

The rest is the third attempt: input pairs 50 / 1 um, RE 537 um, cascodes and quad 72 / 0.5 um in four fingers of 18 um. RE was not trimmed again, because the static gain at tt stays at 0.998 (landed 0.997). The netlists and testbenches were copied into build/study and changed there, and every run used a copy of signoff/risetrack.toml (build/study/risetrack.toml, and build/study/crossed.toml for the crossed corners) whose library and decks point at the copies and which gives the core no layout. The core is therefore a schematic in every figure of this section, and each command also carried ``--schematic``. The landed design was run in the same way from an unchanged copy (build/landed/risetrack.toml), so the landed columns below are schematic figures too and differ from the extracted ones in the Results of the project's README.

The testbenches must be copied with the netlists. A testbench's own includes bring in the netlists of spice/ after the cells that signoff supplies, the headroom testbench takes its preamp from them, and the last .param of the tail unit wins. A copy of the configuration that points only its library at other netlists therefore runs at the landed unit (seen with the headroom testbench at ss_cold).

Note that the fingers take their sizes as expressions, which ngspice bins with a tolerance, so at 4 um (a bin edge of the kit) they take the shorter bin, where a literal length or the extracted netlist of a drawn core takes the longer one. At ss and ff the threshold voltages of the two bins differ by 8 uV to 19 uV. They agree at tt.

Common mode and bleed
~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim build/study/risetrack.toml operating --corner C --schematic --samples 0`` (and build/landed/risetrack.toml), whose deck (benches/operating.sp of the copy) holds the preamp and bias of the headroom testbench in track at 1 uA. At the bottom the inputs sit at 0.7 V and 1.1 V (CM 0.9 V), at the top at 1.3 V and 0.9 V (CM 1.1 V). The output CM is the mean of the two preamp outputs, against a target of 0.79 vdd (1.343 V at 1.7 V). The trimmed share is the current of xbleedap over that of xbleedap and xbleedfixedap. The third row of each corner keeps xbleedref and xcmsink at 8 um by 8 um under the 16 um by 4 um unit, the case of two fingers left behind (build/left/risetrack.toml, a copy of the study with those two lines changed).

=======  =========================================  ==========  ==========  ============  ============
corner   design                                     CM bottom   CM top      trim bottom   trim top
=======  =========================================  ==========  ==========  ============  ============
ss_cold  landed                                     1.345 V     1.342 V     37.1 %        38.2 %
ss_cold  candidate                                  1.345 V     1.340 V     37.4 %        39.2 %
ss_cold  candidate, xbleedref and xcmsink 8 / 8 um  1.242 V     1.236 V     78.1 %        78.7 %
ss_hot   landed                                     1.345 V     1.343 V     37.8 %        38.5 %
ss_hot   candidate                                  1.345 V     1.341 V     38.2 %        39.3 %
ss_hot   candidate, xbleedref and xcmsink 8 / 8 um  1.207 V     1.202 V     79.7 %        80.1 %
=======  =========================================  ==========  ==========  ============  ============

With every finger on the unit, the output CM lies within 3 mV of its target and of the landed design at both ends, and the trim carries 37 % to 39 % of each bleed, as in the landed design. The cm pair is steered as in the landed design (51 % to 53 % of its tail on the sense side). With the two fingers left at 8 um by 8 um, the trim carries 78 % to 80 % of the bleed, the sense side of the cm pair carries 17 % to 19 % of its tail, and the output CM settles 101 mV to 107 mV low at ss_cold, 136 mV to 142 mV low at ss_hot and 101 mV to 106 mV low at tt. The cascode margin at ss_hot is then -38 mV at 1 uA (headroom testbench).

Margins
~~~~~~~

Least margin over references of 0.9 uA, 1.0 uA and 1.1 uA, in mV, from ``signoff sim build/study/risetrack.toml headroom --corner C --schematic --samples 0``. The column "before" repeats the candidate's figures from the margins table above, taken before the split bleed.

=======  ======  ======  ======  ======  ======  ======  =======  =======  =======
corner   tail                    input                   cascode
         landed  before  now     landed  before  now     landed   before   now
=======  ======  ======  ======  ======  ======  ======  =======  =======  =======
tt       135     181     181     128     184     186     159      89       107
ss_cold  92      129     129     70      118     120     217      150      167
ss_hot   129     183     183     39      102     104     125      54       65
ff_cold  135     172     172     222     271     273     205      134      159
ff_hot   173     227     227     187     250     253     115      40       59
=======  ======  ======  ======  ======  ======  ======  =======  =======  =======

The tail margins are as before the split bleed, the input margins 2 mV to 3 mV higher and the cascode margins 11 mV to 25 mV higher. Both judged budgets hold at every locked corner with at least 104 mV (input, ss_hot), where the landed preamp has 39 mV. The crossed corners were not run through this testbench.

SFDR3 at the edges of the window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff sim build/study/risetrack.toml sfdr undersampled --corner C --at cm=X --schematic --samples 0 -j 2`` (build/study/crossed.toml for sf_cold_low_rc), in dBc with the third-harmonic phasor in uV. The column "before" repeats the SFDR3 table above.

============  ==============  ========  ====================  ====================  ====================
bench         corner          input CM  landed                before                now
============  ==============  ========  ====================  ====================  ====================
sfdr          ss_cold         0.9 V     54.5 (+648, +407j)    61.1 (+360, +18j)     61.2 (+353, +21j)
undersampled  ss_cold         0.9 V     51.0 (+591, +970j)    61.7 (+272, +195j)    61.1 (+306, +183j)
sfdr          ss_hot          1.1 V     57.0 (-538, -139j)    63.4 (-229, -137j)    63.2 (-231, -144j)
undersampled  ss_hot          1.1 V     56.5 (-516, -272j)    61.0 (-237, -256j)    60.7 (-232, -273j)
sfdr          sf_cold_low_rc  1.1 V     57.2 (-529, -97j)                           61.5 (-311, -96j)
undersampled  sf_cold_low_rc  1.1 V     56.9 (-528, -180j)                          60.6 (-313, -179j)
============  ==============  ========  ====================  ====================  ====================

Every case meets 60 dBc in both zones, and the three edges gain 3.7 dB to 10.1 dB on the landed design. The margin is small. The least figures are 60.6 dBc (undersampled, sf_cold_low_rc, CM 1.1 V) and 60.7 dBc (undersampled, ss_hot, CM 1.1 V), and only the first zone at ss_hot with CM 1.1 V reaches the aim of 63 dBc. Against the runs before the split bleed, the bottom edge loses 0.6 dB in the second zone and the top edge 0.2 dB to 0.3 dB.

At three more of the crossed corners of least margin, at CM 1.1 V with the core as a schematic, from ``signoff sim build/study/crossed.toml sfdr undersampled --corner sf_hot_1v7,ff_hot_1v7,sf_cold_1v7 --at cm=1.1 --schematic --samples 0 -j 3`` (dBc, third-harmonic phasor in uV). The landed design reads 51.9 dBc to 59.1 dBc at the same corners with the core extracted (doc/window.rst).

==============  ====================  ====================
corner          first zone            second zone
==============  ====================  ====================
sf_hot_1v7      60.6 (-320, -167j)    58.6 (-335, -307j)
ff_hot_1v7      60.9 (-317, -137j)    59.3 (-321, -258j)
sf_cold_1v7     62.9 (-261, -108j)    61.5 (-267, -198j)
==============  ====================  ====================

The candidate misses 60 dBc in the second zone at sf_hot_1v7 and ff_hot_1v7, the hot corners at 1.7 V where the input devices' headroom is least. Its compressive in-phase part is about -320 uV at both, and the lag part doubles in the second zone. So the candidate does not close the window at the crossed corners, and its sizes alone are not enough to draw it as the fix of the top edge.

Offset, stability and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========================================  =========================================================  ====================  ====================  ========
figure                                     command (build/study/risetrack.toml, --schematic)          landed                candidate             limit
=========================================  =========================================================  ====================  ====================  ========
held offset, 30 samples at tt              ``offset --corner tt --samples 30``                        mean +0.37 mV,        mean +0.34 mV,        10 mV
                                                                                                      3-sigma 8.10 mV       3-sigma 9.15 mV       (stretch)
phase margin, ss_cold                      ``stability --corner ss_cold --samples 0``                 72.2 deg              72.6 deg              60 deg
phase margin, ss_hot                       ``stability --corner ss_hot --samples 0``                  74.2 deg              74.2 deg              60 deg
wake-up, ss_cold                           ``wakeup --corner ss_cold --samples 0``                    13.55 us              13.55 us              16 us
ready before valid outputs, ss_cold        ``wakeup --corner ss_cold --samples 0``                    0.014 %               0.020 %               0.05 %
=========================================  =========================================================  ====================  ====================  ========

With the boost diode on the new unit, vbt is ready in time and the wake-up is unchanged. The offset's 3-sigma grows by about 1 mV against the landed design on the schematic, and mean plus 3-sigma reaches 9.49 mV of the 10 mV stretch limit. With the core extracted, the landed design's 3-sigma is 9.23 mV (Results of the project's README), 1.1 mV above its schematic figure, so the candidate may exceed the limit once drawn.

Judgement
~~~~~~~~~

On the split-bleed netlists, with every finger of the tail master on the 16 um by 4 um unit, the candidate keeps the output CM in place, holds every margin it held before the split bleed, keeps the cm loop above 72 deg and wakes up in 13.55 us. It meets 60 dBc in both zones at both edges of the window and at sf_cold_low_rc with CM 1.1 V, where the landed design fails, but by only 0.6 dB to 1.1 dB in the second zone. No RE trim was made. Not run for the candidate on these netlists: any figure with the core extracted, the function testbench (held gain and CM), the crossed corners other than sf_cold_low_rc, references of 0.9 uA and 1.1 uA in the sfdr records, mismatch in the sfdr records, and the power, settling, feedthrough, noise and mute testbenches.

Fourth attempt: the stack
-------------------------

The candidate above misses 60 dBc in the second zone at sf_hot_1v7 and ff_hot_1v7 with CM 1.1 V. This section first finds which elements give its third harmonic there, then changes the devices above the input pairs. Every run used the study copy of the split-bleed candidate (build/study, netlists and testbenches copied together, with configurations that point at the copies and give the core no layout), and every command carried ``--schematic``, so the core is a schematic in every figure of this section. A diagnostic or a variant is a copy of build/study with one change, in build/var/NAME, run through its own copies of the configurations (build/var/NAME/crossed.toml for the crossed corners, build/var/NAME/risetrack.toml for the locked ones).

Diagnosis
~~~~~~~~~

The records come from ``signoff sim build/var/NAME/crossed.toml sfdr undersampled --corner sf_hot_1v7 --at cm=1.1 --schematic --samples 0 -j 2``, in dBc with the third-harmonic phasor in uV. The core alone comes from ``signoff sim build/study/crossed_core.toml core_sfdr core_undersampled`` with the same options, where core_undersampled is a second-zone copy of core_sfdr (tone at 29/32 of fs, maximum step 50 ns) added to the study's core configuration. Ideal parts are ngspice sources and current-controlled current sources. Where an input device's drain is held, it sits on an ideal source and its current, displacement current included, is drawn from the cascode's source by a controlled source, so the rest of the preamp sees the same current.

The static column is the in-phase part that the preamp alone gives in DC. The preamp and bias of the headroom testbench were swept in track, with the cm loop closed, over a differential input of -0.44 V to +0.44 V about CM 1.1 V at sf_hot_1v7 (ngspice run directly with signoff's start-up file), and the transfer curve was sampled as the 32-point record samples a tone of 0.4 V. It has no lag term.

===================================================================  ====================  ====================  ==========
diagnostic at sf_hot_1v7, CM 1.1 V                                   first zone            second zone           static
===================================================================  ====================  ====================  ==========
candidate, macro                                                     60.6 (-320, -166j)    58.6 (-333, -307j)    -242
candidate, core alone at the hold nodes                              60.5 (-322, -168j)    58.6 (-335, -306j)
sampling gates as ideal switches of 300 Ohm, no dummies              62.3 (-252, -166j)    59.7 (-266, -307j)
input drains held at vdd                                             65.9 (-162, -113j)    63.0 (-178, -207j)    -78
input drains held at vdd, ideal switches                             68.8 (-90, -111j)     64.6 (-107, -205j)
input drains held at 1.07 V, their level at rest                     62.9 (-240, -141j)    60.5 (-255, -258j)    -159
cascodes and quad as current copies, drains held at 1.07 V           68.8 (-138, -31j)     68.4 (-137, -58j)     -109
cascode and quad gates raised by 0.1 V                               54.0 (-619, -461j)    50.6 (-788, -811j)    -344
cascode and quad gates raised by 0.2 V                                                                           -919
input drains held at vdd, cascode and quad gates lowered by 0.1 V    68.8 (-119, -75j)     66.4 (-121, -140j)
input drains held at vdd, cascode and quad gates raised by 0.05 V    61.4 (-259, -203j)    58.1 (-314, -364j)
cascode and quad junction areas set to zero                                                58.8 (-330, -293j)
input pairs 100 by 2 um                                              56.6 (-371, -439j)    52.6 (-384, -816j)    -290
bleeds as ideal currents                                             61.9 (-273, -153j)    59.7 (-286, -282j)    -192
tails as ideal currents                                              61.1 (-285, -139j)    59.3 (-291, -258j)    -230
===================================================================  ====================  ====================  ==========

In the row of current copies, B's copies go to the straight or the crossed output in proportion to mute_b and mute, so the quad still mutes B. Without that switching the record is the same within 1 uV. The cm loop plays no part, since holding the trimmed bleeds' gate at its level at rest leaves the static part unchanged (-242 uV).

With one input at 1.3 V the input device's source sits at 0.886 V and its gate-source voltage is 0.41 V, in weak inversion. Its drain, the cascode's source, is at 1.070 V at rest and falls to 1.047 V at that moment, because the cascode's current rises from about 3.9 uA to about 6 uA and its VGS with it. The input device then has 0.161 V of VDS, about five thermal voltages. Holding the drains at fixed levels gives the static part against that VDS:

======================  ======================  ===================
input drains            VDS at the top, about   static part (uV)
======================  ======================  ===================
as designed             0.161 V                 -242
held at 1.07 V          0.184 V                 -159
held at 1.12 V          0.234 V                 -116
held at 1.20 V          0.314 V                 -93
held at 1.30 V          0.414 V                 -84
held at vdd             0.814 V                 -78
======================  ======================  ===================

The findings, at sf_hot_1v7 with CM 1.1 V:

- The hold buffers add nothing, since the core alone gives the macro's phasor within 2 uV. The sampling gates add about -70 uV in phase and nothing in quadrature.
- The input devices give about half of the in-phase part, and with their drains held at vdd the quadrature part in the second zone falls by 100 uV as well. What they need is VDS, not VDS - VDSAT. The static part reaches its floor near -80 uV only at about 0.25 V of VDS at the top, and half of the loss comes from the drain falling with the cascode's current. This is why the wider input pairs of the earlier attempts, which raised the margin by lowering VDSAT and VGS together, gained nothing at the top. Longer input devices are worse in both parts.
- The cascodes and quad give most of the quadrature part. Fed with the same ideal currents, the real devices read 60.5 dBc (-258j) where current copies read 68.4 dBc (-58j). Their junctions are not the cause. The lag grows with their width (next table) and falls when their gates are lowered. That points at their gate capacitance, on a source node whose impedance 1/gm follows a current that swings by about 55 % either way, and at their own closeness to triode at the bottom of the output swing.
- The bleeds and the tails are minor here (1.1 dB and 0.7 dB in the second zone as ideal currents).
- Raising the output CM does not help. At rest each cascode carries half of (vdd - CM) / RL while its signal current is set by the output swing, so a higher CM swings the cascode's current, its VGS and the drain node further. With the cm reference raised by an ideal source, the static part goes from -242 uV to -269 uV with the output CM 31 mV higher and to -415 uV with it 77 mV higher, and from -78 uV to -221 uV with 77 mV more and the input drains held at vdd. This is why the divider of the third attempt left the figure where it was.

At 1.7 V and hot the stack above the top input is short. The preamp output's bottom (0.79 vdd - 0.2 V, 1.15 V) less the top input (1.3 V) plus the input device's VGS (0.41 V) leaves 0.26 V for the input device's VDS and the cascode's VDS together, and both devices are in weak inversion. The candidate splits it 0.16 V and 0.11 V. Moving the split either way loses. Lowering the cascode and quad gates by 0.05 V gives -429 uV static and 55.9 dBc in the second zone, and raising them by 0.1 V gives 50.6 dBc. The output CM cannot rise much either, because the hold window's top is close at ss_cold. So the lever left within this stack is the cascodes' and quad's capacitance at an unchanged split.

Attempts
~~~~~~~~

The attempt keeps the split and takes the capacitance out: the cascodes and the quad become nfet_01v8_lvt of 6 um by 0.5 um, two fingers of 3 um. At one twelfth of the width, the lvt device has about the VGS of the 72 um nfet_01v8 (the input drains rest at 1.093 V at sf_hot_1v7 against 1.070 V), with a twelfth of the gate area. The divider, the bleeds, the input pairs, RE and the clock driver are unchanged. The same change with 72 um lvt devices, the lever named under Operating window in the architecture, lowers VGS by about 0.13 V and puts the cascodes into triode at the bottom of the output swing, with or without the divider raised to 0.81 vdd (xreftop 928 um, xrefbottom 877 um).

The table gives both zones from ``signoff sim build/var/NAME/crossed.toml sfdr undersampled --corner sf_hot_1v7,ff_hot_1v7 --at cm=1.1 --schematic --samples 0 -j 2``, and from build/var/NAME/risetrack.toml with ``--corner ss_hot --at cm=1.1`` and ``--corner ss_cold --at cm=0.9`` (dBc, third-harmonic phasor in uV). The candidate was run again in the same way.

===========================  ======  ======================  ====================  ====================  ====================
cascodes and quad            zone    sf_hot_1v7, CM 1.1 V    ff_hot_1v7, CM 1.1 V  ss_hot, CM 1.1 V      ss_cold, CM 0.9 V
===========================  ======  ======================  ====================  ====================  ====================
candidate, nfet_01v8 72 um   first   60.6 (-320, -166j)      60.9 (-317, -137j)    63.2 (-231, -143j)    61.2 (+354, +21j)
                             second  58.6 (-333, -307j)      59.3 (-323, -256j)    60.8 (-232, -271j)    61.0 (+308, +188j)
nfet_01v8_lvt 6 um, kept     first   61.8 (-298, -98j)       63.1 (-256, -78j)     65.1 (-206, -77j)     61.9 (+326, +58j)
                             second  60.7 (-305, -181j)      62.2 (-259, -147j)    63.8 (-203, -150j)    61.0 (+248, +268j)
lvt 6 um, divider 0.81 vdd   first   61.9 (-297, -95j)       62.5 (-276, -78j)     64.4 (-222, -81j)     62.0 (+323, +46j)
                             second  61.0 (-296, -179j)      61.7 (-275, -148j)    63.3 (-216, -158j)    61.5 (+246, +238j)
lvt 72 um, divider 0.81 vdd  first   50.1 (-1001, -659j)
                             second  47.0 (-1255, -1164j)
lvt 72 um                    second  46.2 (-1381, -1269j)
===========================  ======  ======================  ====================  ====================  ====================

The kept attempt meets 60 dBc in both zones at the four cases, where the candidate misses it at sf_hot_1v7 and ff_hot_1v7. At the top edge the quadrature part falls by 41 % to 46 % and the in-phase part by 7 % to 20 %. The bottom edge is unchanged in the second zone and 0.6 dB better in the first. It reaches the aim of 63 dBc only at ss_hot and in the first zone at ff_hot_1v7. With the divider at 0.81 vdd the least figure rises by 0.2 dB, but the hold window's top then lies 9.7 mV above its limit at ss_cold (checks below), so the divider stays.

Other variants, in the second zone at sf_hot_1v7 and CM 1.1 V only, from ``signoff sim build/var/NAME/crossed.toml undersampled --corner sf_hot_1v7 --at cm=1.1 --schematic --samples 0 -j 1`` (the divider at 0.81 vdd where named):

================================================================  ======================================
variant                                                           second zone
================================================================  ======================================
divider 0.81 vdd alone                                            58.5 (-328, -321j)
nfet_01v8 144 um, eight fingers                                   55.9 (-386, -482j)
nfet_01v8 144 um, divider 0.81 vdd                                56.6 (-339, -459j)
nfet_01v8 48 um, four fingers, divider 0.81 vdd                   58.5 (-353, -295j)
nfet_01v8 36 um, two fingers, divider 0.81 vdd                    57.9 (-388, -300j)
lvt 4 by 0.5 um, divider 0.81 vdd                                 60.3 (-322, -189j)
lvt 8 by 0.5 um                                                   60.4 (-316, -194j)
lvt 8 by 0.5 um, divider 0.81 vdd                                 60.9 (-294, -185j)
lvt 10 by 0.5 um                                                  59.6 (-342, -216j)
lvt 6 by 0.7 um                                                   59.7 (-339, -215j)
lvt 6 by 0.35 um                                                  61.2 (-297, -160j)
lvt 6 by 0.25 um                                                  61.5 (-290, -148j)
lvt 6 by 0.18 um                                                  60.9 (-313, -147j)
lvt 6 by 0.15 um                                                  58.3 (-442, -161j)
lvt 4 by 0.35 um, and with the divider at 0.81 vdd                60.8 (-309, -168j), 60.7 (-311, -171j)
lvt 4 by 0.25 um, 8 by 0.35 um, 8 by 0.25 um, 10 by 0.25 um       60.8, 60.8, 61.4, 61.0
lvt 6 by 0.5 um, fixed bleeds and their diode four times wider    61.1 (-275, -199j)
lvt 6 by 0.5 um, trimmed bleeds and their diode 40 by 12 um       60.4 (-309, -198j)
lvt 6 by 0.5 um, input pairs 45 um                                61.0 (-298, -168j)
lvt 6 by 0.5 um, input pairs 40 um                                61.3 (-292, -156j)
================================================================  ======================================

The shorter lvt devices gain up to 0.7 dB at sf_hot_1v7, but 6 by 0.25 um reads 62.2 dBc at ff_hot_1v7, 63.7 dBc at ss_hot and 60.6 dBc at ss_cold with CM 0.9 V in the second zone, so its least figure is no better than that of 6 by 0.5 um. Narrower input pairs cost the bottom edge more than they give the top (ss_cold, CM 0.9 V, second zone: 60.0 dBc at 45 um, 59.0 dBc at 40 um). The fixed bleeds' width trades the in-phase part for lag at their drains.

Checks on the kept attempt and the candidate, each from ``signoff sim build/var/NAME/risetrack.toml BENCH --corner C --schematic --samples 0`` over the locked corners unless a corner is named. The headroom testbench's copy reads the cascodes' and straight switches' margins from their nfet_01v8_lvt models. The function testbench's copy, for both designs, reads the schematic's net names. The hold window's top is the held CM plus 0.2 V times one plus the held gain error.

==========================================  ==========  ====================  ====================  ===================
figure                                      bench       candidate             lvt 6 um              limit
==========================================  ==========  ====================  ====================  ===================
tail margin, least                          headroom    128.9 mV (ss_cold)    129.3 mV (ss_cold)    at least 50 mV
input margin, least                         headroom    103.8 mV (ss_hot)     106.9 mV (ss_hot)     at least 50 mV
cascode margin, least                       headroom    59.2 mV (ff_hot)      -3.2 mV (ff_hot)      printed
held CM, ss_cold                            function    1.3483 V              1.3485 V
held gain error, tt and ss_cold             function    -1.17 %, +1.41 %      -0.92 %, +1.80 %      window budget +-1 %
hold window's top, ss_cold                  function    1.5511 V              1.5521 V              at most 1.570 V
mute lag, least to most                     mute        3.85 ns to 8.99 ns    3.66 ns to 8.71 ns    3 ns to 10 ns
phase margin, ss_cold                       stability   72.6 deg              73.2 deg              at least 60 deg
phase margin, least                         stability   72.4 deg (ff_hot)     72.4 deg (ff_hot)     at least 60 deg
==========================================  ==========  ====================  ====================  ===================

The hold window's top at ss_cold keeps 17.9 mV to its limit. With the divider at 0.81 vdd the held CM is 1.3761 V and the held gain error +1.78 %, which puts the top at 1.5797 V, 9.7 mV over. The cascode margin at ff_hot is -3.2 mV at 1.1 uA and 4.4 mV at 1 uA, against 59.2 mV for the candidate. It is printed and not judged, and SFDR3 at ff_hot with CM 1.1 V reads 70.2 dBc (-111, -43j) and 68.6 dBc (-118, -80j). The held gain error moves up by 0.26 % at tt and 0.38 % at ss_cold, so the spread between the two grows from 2.59 % to 2.72 %. RE was not trimmed again.

The same copies run through the switch, settling and feedthrough testbenches at the five locked corners (``signoff sim build/var/NAME/risetrack.toml switch feedthrough settling --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --samples 0 -j 2``) read within 0.3 Ohm, within 0.0001 % of error and at -186 dB or lower in both designs. The worst are 878.6 Ohm against 878.8 Ohm on-resistance (ss_cold) and 0.0022 % against 0.0022 % settling error (ff_hot), against limits of 1500 Ohm and 0.05 %. The feedthrough of a schematic core carries no layout coupling, so it only shows that the smaller quad adds no path. The static gain of the schematic preamp that the switch testbench solves moves by less than 0.1 % at every corner (1.0270 against 1.0277 at ss_cold), so the shift of the held gain comes from the track and hold of the function testbench, not from the preamp's static gain. The core alone at sf_hot_1v7 with CM 1.1 V (``signoff sim build/var/NAME/crossed_core.toml core_sfdr core_undersampled``) reads 61.8 dBc (-298, -99j) and 60.7 dBc (-305, -181j) at the hold nodes, the macro's figures within 0.1 dB.

At tt, ``signoff sim build/var/NAME/risetrack.toml power noise --corner tt --schematic --samples 0 -j 2`` gives 158.8 uW against 159.1 uW for the candidate, and an input noise estimate of 489 uV against 478 uV (stretch limit 150 uV). The cascodes' own part falls from 36 uV to 20 uV, while the tails' part rises from 383 uV to 394 uV and the input pairs' from 39 uV to 48 uV.

The held offset (a stretch row) was drawn with 30 samples at tt, ``signoff sim build/var/NAME/risetrack.toml offset --corner tt --schematic --samples 30 -j 2``, with seed 1 and with ``--seed 2``:

==============================  ================================  ================================
design                          seed 1                            seed 2
==============================  ================================  ================================
candidate                       -8.82 mV to 9.49 mV (3-sigma      -8.84 mV to 9.46 mV (3-sigma
                                9.15 mV)                          9.15 mV)
lvt 6 um, kept                  -8.37 mV to 11.67 mV (3-sigma     -11.36 mV to 10.90 mV (3-sigma
                                10.02 mV)                         11.13 mV)
lvt 72 um                       -8.35 mV to 11.63 mV (3-sigma
                                9.99 mV)
==============================  ================================  ================================

The attempt misses the stretch limit of 10 mV with both seeds. Its samples are not set by the cascodes' size, though. The copy with 72 um lvt devices gives the same 30 offsets as the 6 um copy within 0.1 mV each, and a 10 mV shift of the gates of xcasp and xstraightp moves the preamp's static output by 0.2 mV in both designs. In the largest sample (11.9 mV) the preamp output already carries 9.9 mV in track. So the change follows the model that the six devices take, which moves every later mismatch draw of the same seed, much as the tail unit's bin did (Results of the project's README). The spread of 30-sample estimates is therefore wider than the candidate's two runs suggest, and the offset stays open for the attempt until it is judged over more samples.

The kept attempt at more crossed corners and at the low reference, second zone, CM 1.1 V (``signoff sim build/var/NAME/crossed.toml undersampled --corner C --at cm=1.1 --schematic --samples 0``, with ``--at reference=0.9u`` for the last row):

=====================  ======================
corner                 second zone
=====================  ======================
ff_hot_high_rc         66.0 (-157, -120j)
sf_cold_low_rc         61.8 (-304, -90j)
sf_cold_1v7            62.4 (-282, -103j)
fs_hot_1v7             64.4 (-195, -129j)
sf_hot_1v9             65.9 (-164, -110j)
ss_hot_low_rc          62.5 (-256, -129j)
sf_hot_1v7, 0.9 uA     60.9 (-297, -178j)
=====================  ======================

What is left at sf_hot_1v7 on the kept attempt, second zone, from one-change copies of it: with the input drains held at vdd 66.5 dBc (-157, -95j), with the bleeds as ideal currents 63.3 dBc (-224, -143j), and with ideal sampling switches 61.5 dBc (-278, -177j). The input devices' VDS is still the largest term, and the bleeds now follow the drain node, which swings 77 mV over the input range against 63 mV with the 72 um cascodes.

Netlist changes of the kept attempt, against the netlists of this branch:

- In spice/preamp.spice, xcasp, xcasn, xstraightp, xstraightn, xcrossp and xcrossn become ``sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6``, the drain on the middle stripe, with their comments brought up to date.
- In benches/headroom.sp, the cascode margins read xcasp, xcasn, xstraightp and xstraightn as ``msky130_fd_pr__nfet_01v8_lvt``, since a failed device name withholds every margin.
- Nothing else. The drawn core then needs its cascode and quad strips at these sizes with the lvt implant.

Not run for the fourth attempt: any figure with the core extracted, mismatch in the sfdr records (every record used --samples 0), the wake-up testbench, noise and power at corners other than tt, offset over more than two seeds, the function testbench at ss_hot, ff_cold and ff_hot, the bottom edge at the crossed corners, the headroom testbench at the crossed corners, references other than 0.9 uA at sf_hot_1v7, and an RE trim for the held gain.

The fourth attempt closes the limit at the top edge on the schematic, by 0.7 dB at least (sf_hot_1v7, second zone), but not the aim of 63 dBc, and its offset draws miss the stretch limit. The diagnosis shows why more cannot come from sizing the devices above the input pairs. The input devices and the cascodes share about 0.26 V at 1.7 V and hot and each wants about 0.1 V more, while the output CM is held by the hold window. Closing the aim needs more height in that stack or a preamp with no series device above the input pairs.

The drawn core
--------------

The core is drawn with the third attempt's tails, input pairs and RE and the fourth attempt's cascodes and quad, with load resistors of 1.5 um by 205.5 um (doc/offset.rst), and the macro's buffers and clock driver as described in doc/failures.rst. The figures below are from ``signoff run signoff/risetrack.toml`` with the core extracted, in dBc with the third-harmonic phasor in uV. The column "72 um" is the same run on the first drawing of the candidate, whose cascodes and quad were nfet_01v8 of 72 um in four fingers, and the column "landed" the design before the candidate (README of the previous step).

===========================  ======================  ======================  ======================
row                          landed                  72 um                   drawn
===========================  ======================  ======================  ======================
sfdr3_cm_low, ss_cold        53.8                    59.2 (+441, -38j)       60.3 (+393, +3j)
sfdr3_cm_high, ss_hot        57.3                    62.6 (-194, -215j)      64.2 (-187, -151j)
sfdr3, ss_hot, CM 1.0 V      72.2                    66.3 (-66, -177j)       69.7 (-62, -113j)
undersampled, ss_hot         70.1                    61.6 (-75, -313j)       65.4 (-70, -196j)
input_headroom (mV)          38.8                    104                     107
===========================  ======================  ======================  ======================

The bottom edge meets its limit by 0.3 dB. Run again with the tolerances ten times tighter (``signoff sim build/converge/risetrack.toml sfdr --corner ss_cold --at cm=0.9 --samples 0``, the configuration that ``make converge`` writes), it reads 60.27 dBc, so the figure has converged. Its in-phase part (+393 uV) is the tails' drain dependence of the earlier sections, and on the schematic it reads 61.9 dBc, so the extraction costs about 1.6 dB there. The cascode margin that the headroom testbench prints is -1.4 mV at ff_hot, where the 6 um lvt cascodes leave saturation at the bottom of the output swing at CM 1.1 V, and SFDR3 there reads 70.2 dBc on the schematic (fourth attempt). The window's records at every corner are in doc/window.rst.
