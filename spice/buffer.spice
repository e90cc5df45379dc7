* buffer

.subckt buffer out inp inn vbn vbp vbpc bias_en vdd vss

* input pair, inn folds to the mirror diode
xinn fold_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2.8 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 3 ua each, most of the first-stage gm; 157 um2 for matching
xinp fold_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2.8 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ as xinn

* tail, 6 units of the vbn diode; the folding sources take their 5 units a side from the same
* diode, so 2 ua stay over the pair a side
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the bias diode
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtail1
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtail1
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtail1
xtail5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtail1
xtail6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtail1

* local source bias, one unit of the vbn diode into a pfet diode of the folding unit, so that the
* folding sources can be long for matching while vbp keeps its short unit
xsourcesink vsource vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the bias diode, 1 ua
xsourcediode vsource vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ folding unit
xsourceoff vsource bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 0.18 long against leakage into the diode at ff_hot

* folding sources, 5 units of the local diode a side, 2 ua left for each cascode
xsourcen1 fold_n vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ unit of the local diode
xsourcen2 fold_n vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcen3 fold_n vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcen4 fold_n vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcen5 fold_n vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcep1 fold_p vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcep2 fold_p vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcep3 fold_p vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcep4 fold_p vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1
xsourcep5 fold_p vsource vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=5.6 nf=1 ad=3.248 as=3.248 pd=23.0 ps=23.0 $ as xsourcen1

* cascodes
xcascn mirror vbpc fold_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vsd of the sources near 0.2 v
xcascp stage1 vbpc fold_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcascn

* mirror load
xmirrord mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=5.6 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ long, gm well below the pair's
xmirroro stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=5.6 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as xmirrord

* second stage, pulls up to vdd - 0.1 v into 1 pf; the sink carries twice the folding current,
* so that the miller current of a slewing first stage cannot hold the output up
xdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 10 ua, reaches vdd - 0.1 v
xsink1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the bias diode
xsink2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink3 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink4 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink5 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink6 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink8 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink9 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1
xsink10 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xsink1

* miller compensation with nulling resistor
xnull stage1 miller vss sky130_fd_pr__res_high_po w=1 l=45 $ about 15 kohm, zero in the left half-plane; at 70 um the margin fell to 59 deg at ss_cold with the doubled sink
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ about 2.45 pf, first-stage noise falls as it grows, unity gain near 4.5 mhz at tt

* power-down clamp of the second stage gate
xoff stage1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in operation, 0.18 long against leakage into the second stage at ff_hot

* power-down pull-down of the output: xoff lifts stage1 by about 1 v and xmiller carries that step
* onto the output, which the sinks and xdrive no longer hold, so the output is held at vss instead
xpdinvp pd bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, high in power-down
xpdinvn pd bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xoutoff out pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stronger than xoff, so the output rises by under 1 mV before it falls from its held level; lvt, because an nfet_01v8 here stalled ngspice at the cold corners

.ends buffer
