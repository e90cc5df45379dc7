* feedthrough: clock stopped in hold, 0.8 vpp differential at 100 khz

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0 amplitude=0.2 tone=100k

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
* analog level alone, with bias_en and clamp as the sequencer holds them once ready
vbias bias_drive 0 {vdd}
vclamp clamp_drive 0 0
vinp drive_p 0 sin({cm} {amplitude} {tone})
vinn drive_n 0 sin({cm} {-amplitude} {tone})

xbench vdd vdd_ref vss drive_p drive_n clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog

.control
set num_threads=1
option klu
save outp outn clk_drive drive_p drive_n
tran 5n 42u 0 100n
let vdiff = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let clk = v(clk_drive)
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt vdiff vin clk
.endc

.end
