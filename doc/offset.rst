Offset before trim
==================

The held differential output of risetrack carries an offset that no trim removes: the preamp's loads, bleeds, tails and input pairs and the two hold buffers each turn their mismatch into a difference between outp and outn. The offset testbench (benches/offset.sp) shorts the inputs at 1.0 V and reads the held difference at the centre of the fourth hold, and its stretch row asks for a 3-sigma of at most 10 mV over 30 mismatch samples at tt. This note gives the breakdown of that offset by device group, the sizing that brings it near 10 mV, and what the layout of the core must draw for it.

Mismatch in the kit
-------------------

The SKY130 continuous models draw mismatch inside each device's subcircuit, switched by the parameter MC_MM_SWITCH, which the kit's ``tt_mm`` section and signoff's sample decks set to 1 (signoff adds ``.option seed=N`` for sample N). Each instance draws its own AGAUSS values, so devices that matter for matching must be separate instances. The kit varies the threshold only. Its oxide and mobility mismatch lines are commented out, so there is no current-factor term.

==================  ====================================================  ==============================
device              one-sigma per instance                                where the kit adds it
==================  ====================================================  ==============================
nfet_01v8_lvt       5.456 mV / sqrt(W L)                                  delvto
nfet_01v8           3.356 mV / sqrt(W L), times the model's geometry       delvto, through swx_vth
                    terms (1.00 to 1.05 here)
pfet_01v8           5.856 mV / sqrt(W L)                                  delvto
res_high_po         body 2.06 % / sqrt(W L), head 6.3 % / sqrt(W)         rsh of rbody and rhead
cap_mim_m3_1        0.47 % / sqrt(W L)                                    carea
==================  ====================================================  ==============================

W and L are in um. The mismatch factor is 1 in every section of the kit.

Breakdown method
----------------

risetrack/offset_breakdown.py reads the analog level from spice/, so the core is simulated from its schematic. The extracted core renumbers its devices, so it cannot be broken down by name. The script takes every MOS, every res_high_po (body and head apart) and the two hold capacitors, writes ngspice decks in build/offset_breakdown with the offset testbench's sources at tt, and runs them two at a time. One deck reads each element's nominal delvto, resistance or capacitance from an operating point. Two decks then shift each element alone by its one-sigma with ``alter``, run the transient to the first hold and read the held difference. The operating point starts in track at its steady state, so the first hold gives the fourth hold's value (a bleed shifted by 1 mV gave -3.8260 mV and -3.8263 mV). Each group's 3-sigma is three times the root of its elements' squares, so the devices of a group are never shifted together.

With SAMPLES set, the script also reads every draw of a signoff mismatch run from its sample decks (an operating point with the sample's own seed), predicts each sample's offset from the sensitivities, and compares the prediction with the sample's simulated figure.

===================================================================================  ==============================================
command                                                                              result
===================================================================================  ==============================================
``make offset-breakdown``                                                            group table in build/offset_breakdown/table.txt,
                                                                                     mV per sigma of every element in elements.tsv
``signoff sim signoff/risetrack.toml offset --corner tt --schematic --samples 30``    30 seeded samples, schematic core
``make offset-breakdown SAMPLES=build/sim/NAME/spec/offset``                          the same table, checked against those samples
===================================================================================  ==============================================

A run takes about 5 minutes on two cores, and the check against 30 samples another half minute.

Breakdown at tt
---------------

The table gives the 3-sigma share of each group on the schematic core at tt, before the changes of this note and with them. Groups below 0.03 mV in both columns (the bias block, the clock driver, RE, the cm pair and its mirrors, the buffer tails, output stages and sampler clamp) are left out. The cm pair and the bias mirrors feed both sides alike, and the degeneration resistor of each transconductor sits between its own two sources, so their mismatch moves no held difference.

================================  ===========  ===========  ======================================
group                             before (mV)  after (mV)   largest element after (mV per sigma)
================================  ===========  ===========  ======================================
bleeds, all trimmed (before)      20.26
bleeds, trimmed part                           4.11         xbleedbn, 0.685
bleeds, fixed part                             2.62         xbleedfixedbp, 0.436
buffer input pairs                14.59        3.69         xbufferp.xinp, 0.614
buffer folding sources            9.75         2.44         xbufferp.xsourcep1, 0.182
buffer mirror loads               2.48         2.41         xbufferp.xmirroro, 0.402
buffer cascodes                   0.64         0.44
preamp tails                      5.82         5.81         xb.xtailp, 0.969
RL                                2.84         2.69         xrlp, 0.616
preamp input pairs                2.60         2.60         xb.xinn, 0.433
TG, dummies, hold capacitors      0.31         0.30
cm sense resistors                0.13         0.14
cascodes and quad                 0.08         0.10
buffer source bias                             0.08
total                             27.82        9.86
================================  ===========  ===========  ======================================

Before the change the bleeds and the buffers gave nearly all of it. The groups that the first breakdown had left out add 2.6 mV in squares, nearly all of it from the buffers' mirror loads, so on the schematic no larger source of offset is missing. The 30 samples of signoff's own seeds, run on the schematic, give a larger 3-sigma than the one-sigma sum because those draws happen to be wide on the bleeds and buffer pairs, and the sensitivities follow them closely:

============  =============================  ==================================  ===========
design        simulated, 30 samples          predicted from the draws            correlation
============  =============================  ==================================  ===========
before        mean -0.70 mV, 3-sigma 31.69   mean -0.45 mV, 3-sigma 32.39        0.9976
after         mean -0.75 mV, 3-sigma 9.32    mean -0.69 mV, 3-sigma 8.97         0.9944
============  =============================  ==================================  ===========

The 3-sigma here is taken about the mean with n - 1. Over the same draws the bleeds' share is 21.1 mV before and the buffer pairs' 15.3 mV, against one-sigma sums of 20.3 mV and 14.6 mV. The README's 37.2 mV was taken on the extracted core, whose renumbered devices draw other values from the same seeds, and it was not broken down.

With the changes, three groups outside the bleeds and buffers (preamp tails, RL and preamp input pairs) give 7.0 mV together, which leaves 7.1 mV in squares for the bleeds and buffers. The tails are now the largest group: each 88 um by 8 um tail has a threshold sigma of only 0.12 mV, but it carries 11 uA at a high gm/ID into a node whose current reaches the load almost whole (7.9 mV of offset per mV of threshold). The window's tail budget fixes their gm/ID, so only more gate area would lower their share.

Hold buffer
-----------

The buffer's offset is its input pair's threshold difference plus the folding sources' and mirror's current errors divided by the pair's gm. The pair keeps its W/L of 20 and its 3 uA, so its gm (75 uS at tt) and the buffer's bandwidth stay as they were, and its area grows from 5 um2 to 80 um2 (40 um by 2 um, 0.61 mV a device). The folding sources must stay at the short 2 um by 1 um unit of vbp to mirror its diode. Units of 6 um by 3 um on vbp carried 0.47 uA instead of 0.97 uA and left the cascodes with no current. Each buffer now makes its own source bias: one 1 uA unit of the vbn diode into a pfet diode of 8 um by 4 um, whose five copies a side carry 0.99 uA each at the same 0.2 V of source-drain voltage. Their area per side grows from 10 um2 to 160 um2. The local diode is common to both sides, so its own mismatch moves no offset. A mirror load of 2 um by 8 um would halve its 2.4 mV, but it cut the buffer's phase margin at ff_hot from 72.4 deg to 65.3 deg, so the mirror load stays 1 um by 4 um. The buffer's vbp port is no longer used inside it.

Split bleed
-----------

Each input device's drain carries a fixed bleed and a trimmed bleed. The fixed part is mirrored from one finger of the tail master (1 uA at the nominal reference) through a pfet diode of 2.14 um by 15 um into four copies of 12 um by 15 um, and carries 0.44 of the input device's current at tt (4.88 uA of 11.17 uA). Because it follows ibias as the tails do, the trim only has to cover the load resistors' share, which follows the supply and the resistor corner. The trimmed part is four pfets of 20 um by 6 um on vbleed, mirrored from a diode of 5.6 um by 6 um.

A trimmed part of a third of the bleed must swing over a wider share of its own current than the whole bleed did, and with the old comparator, whose reference side loaded vbleed alone, that swing unbalanced the cm pair. The first cut (trims of 6.5 um by 8 um) left the preamp output cm 35 mV low at tt and 66 mV low at ss_hot. The sense side of the pair is now mirrored into vbleed (xcmload, xcmmirror) against a 1 uA sink (xcmsink, one finger of the tail master), so that the trim diode carries the sink current plus the pair's difference current. That doubles the comparator's gain and puts its balance at the sink current. The trims and their diode were then shortened to 4 um, because the 8 um diode's gate voltage (0.24 V at ss_cold) left the reference device of the cm pair in triode, and then sized to 20 um by 6 um for matching.

Over the window the trimmed part carries between 29 % and 37 % of the bleed. Its range is wider: with the whole 2 uA of the cm pair on the sense side the trim diode carries nothing, and with all of it on the reference side it carries 3 uA, which at the trim mirror's ratio (3.2 at tt) is about 9.6 uA a device, two thirds of the bleed. That range is estimated from the ratio and was not simulated at its ends. Operating points of the core with its clock driver and bias (ibias from the fixture's pfet mirror, both inputs at the cm):

=========  ======  =========  ======  =====================  ===========  ==============
corner     cm      ibias      trim    trim share of bleed    vbleed       preamp cm - 0.79 vdd
=========  ======  =========  ======  =====================  ===========  ==============
tt         1.0 V   1.0 uA     2.53    34 %                   0.62 V       +12 mV
ff_cold    0.9 V   0.9 uA     1.73    29 %                   0.67 V       +21 mV
ff_cold    1.1 V   0.9 uA     1.83    30 %                   0.66 V       +19 mV
ff_hot     1.0 V   0.9 uA     2.19    32 %                   0.83 V       +20 mV
ss_hot     0.9 V   1.1 uA     3.21    37 %                   0.57 V       +4 mV
ss_hot     1.1 V   1.1 uA     3.29    37 %                   0.57 V       +2 mV
ss_cold    0.9 V   1.1 uA     2.80    36 %                   0.41 V       +4 mV
ss_cold    1.1 V   1.1 uA     2.92    37 %                   0.41 V       +1 mV
ss_cold    1.0 V   0.9 uA     1.86    32 %                   0.44 V       +14 mV
=========  ======  =========  ======  =====================  ===========  ==============

Trim currents are in uA per device. The balance sits near the slow corners, where the hold window is narrowest, and the fast corners run high, where the window has room. At ss_cold with 1.1 uA the fixed part's reference sits only 88 mV above its saturation voltage and carries 1.02 uA, against 1.04 uA in the cm sink on the same gate, which the trim covers.

The trimmed part gives 4.11 mV of the offset at tt with 2.53 uA a device. At its largest need in the window (3.3 uA at ss_hot) its gm is 30.6 uS against 29.2 uS at tt, so its share at full size is about 4.3 mV (scaled by gm, not simulated with mismatch). The fixed part gives 2.62 mV. The loop's gain at low frequency (stability testbench) is 12.7 dB at ss_cold, against 14.7 dB before.

Results
-------

Every figure is from ``signoff sim signoff/risetrack.toml BENCH --corner C --schematic`` (--samples 0 except the offset row), with the configuration's tolerances.

=====================================  ==========  ================  ================
figure                                 corner      before            after
=====================================  ==========  ================  ================
offset, 30 samples (mean, 3-sigma)     tt          -0.70, 31.69 mV   -0.75, 9.32 mV
stability, phase margin                tt          82.9 deg          76.2 deg
stability, phase margin                ss_cold     78.9 deg          72.1 deg
stability, phase margin                ss_hot                        74.0 deg
stability, phase margin                ff_cold                       80.0 deg
stability, phase margin                ff_hot                        72.4 deg
stability, cm 0.9 V and 1.1 V          ss_cold                       72.0, 72.2 deg
stability, cm 0.9 V and 1.1 V          ss_hot                        74.0, 74.1 deg
sfdr3                                  tt          74.30 dBc         74.01 dBc
sfdr3                                  ss_cold     67.96 dBc         68.54 dBc
settling error                         tt          0.0012 %          0.0012 %
settling error                         ss_cold     0.0011 %          0.0010 %
undersampled sfdr3                     tt                            73.18 dBc
undersampled sfdr3                     ss_cold                       66.82 dBc
wake-up, ready early error             tt                            0.0158 %
wake-up, ready early error             ss_hot                        0.0209 %
power-down current                     ff_hot                        146.2 nA
feedthrough                            ff_hot                        -196.4 dB
noise, input-referred estimate         tt          500.8 uV          475.0 uV
power                                  tt          150.17 uW         158.28 uW
=====================================  ==========  ================  ================

The cm loop sets the least phase margin at every corner except ff_hot, where the buffer's 72.4 deg is the least. In the noise testbench's groups the bleeds' track noise falls from 189 uV to 102 uV for the trimmed part and 89 uV for the fixed part with its reference, which that testbench counts under drawn_core (135 uV together). The buffers' larger input pairs couple more of their own noise onto the hold nodes in track (buffer pairs and tails 4 uV and 5 uV before, 25 uV and 26 uV after). Power rises by 4.5 uA of supply current, 4 uA of which are new references (the fixed part's reference, the cm sink, and each buffer's source bias, 1 uA each).

signoff judges the offset row on mean plus and minus 3-sigma, which for the 30 samples after the change lie at -10.07 mV and +8.57 mV. Because the testbench prints a signed offset, signoff reports that row as not measured (a negative figure under a lone maximum) rather than as met or missed.

Layout of the core
------------------

The bleed change is in the drawn core, and layout/core.py draws it as below (doc/layout.rst). With the switched wells of the sampling pfets the core counts 60 devices, and signoff/core.toml gives DRC and LVS clean.

=========================================  =================================  =====================================================
devices                                    size (W by L, um)                  placement
=========================================  =================================  =====================================================
xbleedfixedap, an, bp, bn                  12 by 15, four instances           common centroid of the four in the bleeds' n-wells
                                                                              (vdd body), units mirrored through the axis, dummies
                                                                              at both ends
xbleedap, an, bp, bn (trimmed part)        20 by 6, four instances            common centroid as the fixed part, replacing the
                                                                              22 by 2 bleeds
xbleedfixeddiode, xbleedfixedoff           2.14 by 15; 1 by 0.18              next to the fixed copies, same n-well
xbleeddiode, xcmload, xcmmirror            5.6 by 6 each                      one n-well, same orientation, xcmload and xcmmirror
                                                                              side by side
xbleedref, xcmsink                         one tail unit each                 with the tails, so that they match the tail master
=========================================  =================================  =====================================================

The gate area of the bleeds grows from 176 um2 to 1200 um2, with about 140 um2 more in their mirrors and 128 um2 in the two new fingers. New nets are bleed_fixed and cm_mirror, and cm_dummy is gone. The buffer is a schematic block, so its change needs no layout.

The window's preamp
-------------------

The preamp of the operating window (doc/window_headroom.rst) draws its tails from a 16 um by 4 um unit in place of 8 um by 8 um. At the same gate area the tails run at a higher gm/ID, so their current mismatch grows, and their share of the offset rose from 5.81 mV to 7.29 mV. A longer unit (16 um by 6 um) brought it back to 5.63 mV but cost the bottom edge of the window 6 dB in the second zone (doc/failures.rst), so the unit stays and the offset is taken back elsewhere, at matching area only:

=====================================  ==============================  ==============================
devices                                before                          now
=====================================  ==============================  ==============================
buffer input pairs                     40 um by 2 um                   56 um by 2.8 um (same W/L)
buffer folding sources and diode       8 um by 4 um                    11.2 um by 5.6 um (same W/L)
buffer mirror loads                    1 um by 4 um                    1.4 um by 5.6 um (same W/L)
load resistors RL                      1 um by 137 um                  1.5 um by 205.5 um
=====================================  ==============================  ==============================

The larger buffer devices cost phase margin at ff_hot (69.3 deg with the input pairs alone, against 72.4 deg), which the output sink of the hold-buffer fix (doc/failures.rst) gave back. With the doubled sink the nulling resistor was swept on the stability bench (55 um, 45 um and 70 um). At 70 um the buffer's margin fell to 58.7 deg at ss_cold, and at 55 um it was 89.6 deg at worst. The netlist carries 45 um, where the buffer keeps 81.4 deg at worst (ff_hot) on the extracted core. That value is what every record of this step ran with, although 55 um was meant to be kept, and 55 um was not run through the records. The breakdown from ``make offset-breakdown`` on the schematic core at tt, with the cascodes and quad of the fourth attempt:

================================  ===========  ======================================
group                             3-sigma mV   largest element (mV per sigma)
================================  ===========  ======================================
preamp tails                      7.28         xb.xtailp, 1.214
bleeds, trimmed part              4.08         xbleedbp, 0.681
buffer input pairs                2.63         xbufferp.xinp, 0.438
bleeds, fixed part                2.55         xbleedfixedbp, 0.426
preamp input pairs                2.28         xb.xinp, 0.379
RL                                1.76         xrlp, 0.405
buffer folding sources            1.72         xbufferp.xsourcep1, 0.129
buffer mirror loads               1.59         xbuffern.xmirroro, 0.265
buffer cascodes                   0.38
TG, dummies, hold capacitors      0.29
cascodes and quad                 0.20
total                             9.86
================================  ===========  ======================================

The sum equals the landed design's 9.86 mV, with the tails now the largest group by far. The sign-off's 30 samples with the core extracted give a mean of 0.12 mV and a 3-sigma of 11.04 mV, so the row's bounds lie at -10.92 mV and 11.16 mV, outside the row's +-10 mV (signoff/pending). Every change of device count or model moves the later mismatch draws of the same seeds. The three power-down devices of each hold buffer, which are off or static in operation, moved them: with their pull-down disconnected the same draws give the same bounds, and the draws before them gave -9.06 mV and 9.33 mV. On the first drawing of the candidate (72 um cascodes and quad) the same row read 10.01 mV at its upper bound with the hold buffer's sink at five units and 10.66 mV with it at ten, and the fourth attempt's study saw 10.02 mV and 11.13 mV over two seeds on the schematic (doc/window_headroom.rst). So the breakdown's 9.86 mV sits 0.14 mV inside the row, fixed draws land on either side of it, and a further step on the offset must come from the tails or the trimmed bleeds.

Not run
-------

- The offset row with the extracted core and the split bleed in this note; the sign-off run gives it (README).
- Mismatch at ss_cold and at the crossed corners, and every crossed corner.
- The function and mute testbenches, feedthrough and power-down at corners other than ff_hot, sfdr and settling at ss_hot, ff_cold and ff_hot, undersampled at the other corners, and wake-up at the other corners. Wake-up took 13.55 us at tt and ss_hot, as before.
- The design before the change in the undersampled, wake-up, power-down and feedthrough testbenches on the schematic, so those rows have no figure before. The feedthrough figure lies below the resolution of the schematic simulation, as before.
- The offset share of the trimmed part at full size with mismatch drawn (the 4.3 mV above is scaled by gm).
