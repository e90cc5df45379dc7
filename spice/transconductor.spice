* transconductor

.include tail_unit.spice

.subckt transconductor drain_p drain_n inp inn vbt vss

* input pair in isolated p-wells tied to the sources, so that body effect adds no hd3; 50 um wide,
* so that its vgs divides the stack between the tails at the bottom of the input range and the
* cascodes at the top
xinp drain_p inp source_p source_p sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ l of 1 um keeps the drain's pull on the current off hd3
xinn drain_n inn source_n source_n sky130_fd_pr__nfet_01v8_lvt w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ as xinp

* degeneration, gm re / 2 near 20
xre source_p source_n vss sky130_fd_pr__res_high_po w=1 l=537 $ sets 4 rl / (re + 2/gm) = 1 at tt, with the tails' conductance carrying part of the signal

* split tails of it/2, eleven fingers of the tail master each
xtailp source_p vbt vss vss sky130_fd_pr__nfet_01v8 w={11*tail_unit_w} l={tail_unit_l} nf=11 ad={6*tail_unit_stripe} as={6*tail_unit_stripe} pd={11*tail_unit_w} ps={11*tail_unit_w} $ a w/l of 4 on the unit, so that their vdsat leaves 50 mv of margin at the bottom of the input range at cm 0.9 v
xtailn source_n vbt vss vss sky130_fd_pr__nfet_01v8 w={11*tail_unit_w} l={tail_unit_l} nf=11 ad={6*tail_unit_stripe} as={6*tail_unit_stripe} pd={11*tail_unit_w} ps={11*tail_unit_w} $ as xtailp

.ends transconductor
