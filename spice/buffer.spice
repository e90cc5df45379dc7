* buffer

.subckt buffer out inp inn vbn vbp vbpc bias_en vdd vss

* input pair, inn folds to the mirror diode
xinn fold_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/id near 20 at 2 ua
xinp fold_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xinn
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the bias diode

* folding sources, about 3.5 ua each
xsourcen fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ width set from simulation, narrow diode runs fast
xsourcep fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xsourcen

* cascodes
xcascn mirror vbpc fold_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vsd of the sources near 0.2 v
xcascp stage1 vbpc fold_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcascn

* mirror load, long for gain
xmirrord mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for first-stage gain
xmirroro stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmirrord

* second stage, pulls up to vdd - 0.1 v into 1 pf
xdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 9 ua, reaches vdd - 0.1 v
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the bias diode, 8 v/us into 1 pf

* miller compensation with nulling resistor
xnull stage1 miller vss sky130_fd_pr__res_high_po w=1 l=45 $ about 15 kohm, near 1/gm of xdrive
xmiller miller out sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.25 pf, gbw near 6 mhz

* power-down clamp of the second stage gate
xoff stage1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation

.ends buffer
