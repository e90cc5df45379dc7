* function: staircase of eight held levels

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8

* levels span 0.8 v differential in scrambled order
.param step=0.8/7
.param l0={-0.4+3*step} l1={-0.4+6*step} l2={-0.4} l3={-0.4+5*step}
.param l4={-0.4+2*step} l5={0.4} l6={-0.4+step} l7={-0.4+4*step}
.param cm=1.0

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
* powered down at the operating point and woken through enable, so ready rises at 13 us
venable enable_drive 0 pwl(0 0 10n 0 12n {vdd})
vreset reset_drive 0 {vdd}
vinp drive_p 0 pwl(0 {cm+l0/2} 15.995u {cm+l0/2} 16.005u {cm+l1/2} 19.995u {cm+l1/2} 20.005u {cm+l2/2} 23.995u {cm+l2/2}
+ 24.005u {cm+l3/2} 27.995u {cm+l3/2} 28.005u {cm+l4/2} 31.995u {cm+l4/2} 32.005u {cm+l5/2} 35.995u {cm+l5/2}
+ 36.005u {cm+l6/2} 39.995u {cm+l6/2} 40.005u {cm+l7/2})
vinn drive_n 0 pwl(0 {cm-l0/2} 15.995u {cm-l0/2} 16.005u {cm-l1/2} 19.995u {cm-l1/2} 20.005u {cm-l2/2} 23.995u {cm-l2/2}
+ 24.005u {cm-l3/2} 27.995u {cm-l3/2} 28.005u {cm-l4/2} 31.995u {cm-l4/2} 32.005u {cm-l5/2} 35.995u {cm-l5/2}
+ 36.005u {cm-l6/2} 39.995u {cm-l6/2} 40.005u {cm-l7/2})

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive reset_drive outp outn ready ibias ref_out harness

.control
set num_threads=1
option klu
save outp outn drive_p drive_n clk_drive vdd xbench.xdut.xanalog.holdp xbench.xdut.xanalog.holdn
tran 5n 44u 0 100n

let vdiff = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let clk = v(clk_drive)
let vcm = (v(xbench.xdut.xanalog.holdp) + v(xbench.xdut.xanalog.holdn)) / 2
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff vin clk vcm
.endc

.end
