* preamp

.include tail_unit.spice
.include transconductor.spice

.subckt preamp outp outn inp inn mute mute_b vbt vref sense trim bias_en vdd vss

* a: cascoded, never switched; the cascode gates sit at vdd
xa drain_ap drain_an inp inn vbt vss transconductor
xcasp outn vdd drain_ap vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6 $ lvt at a twelfth of the gate area, so that its low vgs gives the input drain its vds at the top of the range at cm 1.1 v and little gate capacitance loads the outputs
xcasn outp vdd drain_an vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6 $ as xcasp

* b: current-switch quad, straight in track, crossed in hold
xb drain_bp drain_bn inp inn vbt vss transconductor
xstraightp outn mute_b drain_bp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6 $ same size as the cascodes, phase replica
xstraightn outp mute_b drain_bn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6 $ as xstraightp
xcrossp outp mute drain_bp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6 $ as xstraightp
xcrossn outn mute drain_bn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6 ps=6 $ as xstraightp

* loads, about 45 kohm
xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.5 l=205.5 $ about 45 kohm, it rl near 1 v; 1.5 um wide for matching
xrln vdd outn vss sky130_fd_pr__res_high_po w=1.5 l=205.5 $ as xrlp

* bleeds, a fixed part of about 0.44 of each input device current, mirrored from one finger of the
* tail master, and a part trimmed by the cm loop, about a third of the bleed over the window
xbleedref bleed_fixed vbt vss vss sky130_fd_pr__nfet_01v8 w={tail_unit_w} l={tail_unit_l} nf=1 ad={tail_unit_stripe} as={tail_unit_stripe} pd={tail_unit_perimeter} ps={tail_unit_perimeter} $ one finger of the tail master, 1 ua
xbleedfixeddiode bleed_fixed bleed_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=2.14 l=15 nf=1 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 $ width set from simulation
xbleedfixedap drain_ap bleed_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 180 um2, vsd about 0.75 v
xbleedfixedan drain_an bleed_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xbleedfixedap
xbleedfixedbp drain_bp bleed_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xbleedfixedap
xbleedfixedbn drain_bn bleed_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xbleedfixedap
xbleedap drain_ap vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trimmed part
xbleedan drain_an vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xbleedap
xbleedbp drain_bp vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xbleedap
xbleedbn drain_bn vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xbleedap

* cm sense, 20 rl per side, divided to about 0.6 of the output cm
xsensep outp sense vss sky130_fd_pr__res_high_po w=0.35 l=900 $ about 900 kohm, 20 rl
xsensen outn sense vss sky130_fd_pr__res_high_po w=0.35 l=900 $ as xsensep
xsensedown sense sense_foot vss sky130_fd_pr__res_high_po w=0.35 l=675 $ 0.6 of the output cm at the pair
xsenseoff sense_foot bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in power-down

* dominant pole of the cm loop
xsensecap vss sense vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ about 9 pf, dominant pole, so that the extracted sense divider keeps 70 deg of margin

* cm comparator; the sense side is mirrored into vbleed against a fixed sink, so that the trim
* mirror master carries the difference and the loop keeps its gain with the smaller trimmed part
xcmsense cm_mirror trim cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for gain
xcmref vbleed vref cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcmsense
xcmtail cm_tail vbt vss vss sky130_fd_pr__nfet_01v8 w={2*tail_unit_w} l={tail_unit_l} nf=2 ad={tail_unit_stripe} as={2*tail_unit_stripe} pd={2*tail_unit_w} ps={2*tail_unit_w} $ two fingers of the tail master, 2 ua
xcmload cm_mirror cm_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ as xbleeddiode
xcmmirror vbleed cm_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ as xcmload
xcmsink vbleed vbt vss vss sky130_fd_pr__nfet_01v8 w={tail_unit_w} l={tail_unit_l} nf=1 ad={tail_unit_stripe} as={tail_unit_stripe} pd={tail_unit_perimeter} ps={tail_unit_perimeter} $ one finger of the tail master, 1 ua at balance in the trim mirror master
xbleeddiode vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ trim mirror master

* power-down clamps of the bleed gates
xbleedoff vbleed bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
xbleedfixedoff bleed_fixed bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in operation, 0.18 long against leakage into the fixed diode at ff_hot

.ends preamp
