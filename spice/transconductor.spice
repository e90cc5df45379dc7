* transconductor

.subckt transconductor drain_p drain_n inp inn vbn vss

* input pair in isolated p-wells tied to the sources, so that body effect adds no hd3
xinp drain_p inp source_p source_p sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id near 20 at 12 ua, long for match
xinn drain_n inn source_n source_n sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xinp

* degeneration, about 450 squares so that gm re / 2 stays above 16
xre source_p source_n vss sky130_fd_pr__res_high_po w=1 l=552 $ sets 4 rl / (re + 2/gm) = 1

* split tails of it/2, 11x the bias diode
xtailp source_p vbn vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 11x the bias diode, vdsat near 0.1 v
xtailn source_n vbn vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as xtailp

.ends transconductor
