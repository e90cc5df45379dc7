* preamp

.include transconductor.spice

.subckt preamp outp outn inp inn mute mute_b vbt vref sense trim bias_en vdd vss

* a: cascoded, never switched; the cascode gates sit at vdd and stay saturated down to the bottom of the output swing
xa drain_ap drain_an inp inn vbt vss transconductor
xcasp outn vdd drain_ap vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, so that its vgs leaves the input drain 0.14 v of margin at the top of the range at ss_hot
xcasn outp vdd drain_an vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xcasp

* b: current-switch quad, straight in track, crossed in hold
xb drain_bp drain_bn inp inn vbt vss transconductor
xstraightp outn mute_b drain_bp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same size as the cascodes, phase replica
xstraightn outp mute_b drain_bn vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xstraightp
xcrossp outp mute drain_bp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xstraightp
xcrossn outn mute drain_bn vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xstraightp

* loads, about 45 kohm
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1 l=137 $ about 45 kohm, it rl near 1 v
xrln vdd outn vss sky130_fd_pr__res_high_po w=1 l=137 $ as xrlp

* bleeds, about 65 % of each input device current
xbleedap drain_ap vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ width set from simulation, narrow diode runs fast
xbleedan drain_an vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as xbleedap
xbleedbp drain_bp vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as xbleedap
xbleedbn drain_bn vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as xbleedap

* cm sense, 20 rl per side, divided to about 0.6 of the output cm
xsensep outp sense vss sky130_fd_pr__res_high_po w=0.35 l=900 $ about 900 kohm, 20 rl
xsensen outn sense vss sky130_fd_pr__res_high_po w=0.35 l=900 $ as xsensep
xsensedown sense sense_foot vss sky130_fd_pr__res_high_po w=0.35 l=675 $ 0.6 of the output cm at the pair
xsenseoff sense_foot bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in power-down

* dominant pole of the cm loop
xsensecap vss sense vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ about 9 pf, dominant pole, so that the extracted sense divider keeps 70 deg of margin

* cm comparator, the reference side feeds the bleed mirror
xcmsense cm_dummy trim cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gain
xcmref vbleed vref cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcmsense
xcmtail cm_tail vbt vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=2.32 pd=2.58 ps=2.58 $ two fingers of the tail master, 2 ua
xcmload cm_dummy cm_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the reference side
xbleeddiode vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleed mirror master

* power-down clamp of the bleed gates
xbleedoff vbleed bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation

.ends preamp
