* harness

.include ../spice/risetrack.spice

.subckt harness vdd vdd_ref vss drive_p drive_n clk_drive enable_drive reset_drive outp outn ready ibias ref_out

* source impedances of the input, clock and control lines
rsourcep drive_p inp 1k
rsourcen drive_n inn 1k
rclock clk_drive clk 200
renable enable_drive enable 1k
rreset reset_drive reset_n 1k

xdut vdd vss inp inn outp outn clk ibias enable reset_n ready risetrack
xfixture vdd_ref vss outp outn ref_out fixture

* ready into a microcontroller input and its wire, about 10 ff
xloadready ready vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.ends harness

* the analog level alone, for the small-signal benches: an operating point cannot set the
* sequencer's flip-flops, so bias_en and clamp are driven as the sequencer leaves them once ready
.subckt harness_analog vdd vdd_ref vss drive_p drive_n clk_drive bias_drive clamp_drive outp outn ibias ref_out
+ params: reference=1u

rsourcep drive_p inp 1k
rsourcen drive_n inn 1k
rclock clk_drive clk 200
rbias bias_drive bias_en 1k
rclamp clamp_drive clamp 1k

xdut vdd vss inp inn outp outn clk ibias bias_en clamp analog
xfixture vdd_ref vss outp outn ref_out fixture reference={reference}

.ends harness_analog

.subckt fixture vdd_ref vss outp outn ref_out params: reference=1u

* 1 ua reference from a pfet mirror, so that a blocked pin draws nothing
iref ref_gate vss {reference}
xrefdiode ref_gate ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout ref_out ref_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sar dac stand-in, 1 pf per side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends fixture
