* bias

.include tail_unit.spice

.subckt bias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss

* power-down control
xpdp pd bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xpdn pd bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* reference pin, blocked in power-down
xpin ibias bias_en vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series switch, blocks the pin
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua master, long for match
xvbnoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp

* pfet source bias, 1 ua
xsinkp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdiode
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ua pfet master
xvbpoff vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, 0.18 long because 0.15 leaks 1 % of vbp at ff_hot

* pfet cascode bias, long diode for the extra drop
xsinkpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdiode
xdiodepc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbpc about 0.55 v at tt
xvbpcoff vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xvbpoff

* tail master of the transconductors, same unit as their tails
xsourcetail vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 1 ua
xdiodetail vbt vbt vss vss sky130_fd_pr__nfet_01v8 w={tail_unit_w} l={tail_unit_l} nf=1 ad={tail_unit_stripe} as={tail_unit_stripe} pd={tail_unit_perimeter} ps={tail_unit_perimeter} $ one finger of the tails, so the ratio is whole
xtailoff vbt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp

* wake-up charge of the tail gates
* the tails put about 25 pf on vbt, which the master alone charges in some 15 us; while clamp is
* high, xboostswitch joins vbt to ten more fingers of the master fed by ten more units of current,
* so vbt settles within 2 us at the master's own current density
* the ten fingers are diodes on boost, not on vbt, so the switch carries only their mismatch and
* opens with nothing flowing. clamp opens xboostswitch and xboostgate before xboostgateoff lifts
* the sources' gates, so that boost falls with vbt and vbp already cut off from it
xboostsource1 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp
xboostsource2 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource3 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource4 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource5 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource6 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource7 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource8 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource9 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostsource10 boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xboostsource1
xboostdiode boost boost vss vss sky130_fd_pr__nfet_01v8 w={10*tail_unit_w} l={tail_unit_l} nf=10 ad={5.5*tail_unit_stripe} as={5.5*tail_unit_stripe} pd={10*tail_unit_w} ps={10*tail_unit_w} $ ten fingers of the master
xboostswitch vbt clamp boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nfet, 1.25 v of gate drive at vbt; 0.5 long halves the step at the release against 1 um (0.17 mv at tt)
xboostgate boost_gate clamp vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, opens with clamp a threshold above vbp, before xboostgateoff conducts
xboostgateoff boost_gate clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts only with clamp under about 0.8 v, after xboostgate is open; 0.18 long against leakage
xboostgatepd boost_gate bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sources off in power-down, where xboostgate passes vdd only to a threshold below

* cm reference, 0.6 of 0.79 vdd, opened in power-down
xrefon ref_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in power-down, 0.15 leaks 40 na at ff_hot
xreftop ref_top vref vss sky130_fd_pr__res_high_po w=0.35 l=950 $ about 1.8 mohm in all, 1 ua
xrefbottom vref vss vss sky130_fd_pr__res_high_po w=0.35 l=855 $ vref = 0.474 vdd

.ends bias
