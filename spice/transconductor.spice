* transconductor

.include tail_unit.spice

.subckt transconductor drain_p drain_n inp inn vbt vss

* input pair in isolated p-wells tied to the sources, so that body effect adds no hd3
xinp drain_p inp source_p source_p sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ l of 1 um keeps the drain's pull on the current off hd3
xinn drain_n inn source_n source_n sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xinp

* degeneration, gm re / 2 near 20
xre source_p source_n vss sky130_fd_pr__res_high_po w=1 l=517 $ sets 4 rl / (re + 2/gm) = 1 at tt

* split tails of it/2, eleven fingers of the tail master each
xtailp source_p vbt vss vss sky130_fd_pr__nfet_01v8 w={11*tail_unit_w} l={tail_unit_l} nf=11 ad={6*tail_unit_stripe} as={6*tail_unit_stripe} pd={11*tail_unit_w} ps={11*tail_unit_w} $ 8 um long, so their output resistance stays far above re/2 down to the bottom of the input range at ss_cold
xtailn source_n vbt vss vss sky130_fd_pr__nfet_01v8 w={11*tail_unit_w} l={tail_unit_l} nf=11 ad={6*tail_unit_stripe} as={6*tail_unit_stripe} pd={11*tail_unit_w} ps={11*tail_unit_w} $ as xtailp

.ends transconductor
