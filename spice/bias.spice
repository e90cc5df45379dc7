* bias

.subckt bias vbn vbp vbpc vbt vref ibias bias_en vdd vss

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
xvbpoff vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp

* pfet cascode bias, long diode for the extra drop
xsinkpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdiode
xdiodepc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbpc about 0.55 v at tt
xvbpcoff vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp

* tail master of the transconductors, same unit as their tails
xsourcetail vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of vbp, 1 ua
xdiodetail vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of the tails, so the ratio is whole
xdecaptail vbt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf against the tails' gate coupling
xtailoff vbt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp

* cm reference, 0.6 of 0.79 vdd, opened in power-down
xrefon ref_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the divider in power-down, 0.15 leaks 40 na at ff_hot
xreftop ref_top vref vss sky130_fd_pr__res_high_po w=0.35 l=950 $ about 1.8 mohm in all, 1 ua
xrefbottom vref vss vss sky130_fd_pr__res_high_po w=0.35 l=855 $ vref = 0.474 vdd

.ends bias
