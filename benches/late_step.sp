* late_step: full-scale differential steps 100 ns before the hold edge

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0 half=0.2

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
vbias bias_drive 0 {vdd}
vclamp clamp_drive 0 0

* up at 4.9 us and down at 8.9 us, each centred 100 ns before a hold edge, 10 ns edges
vinp drive_p 0 pulse({cm-half} {cm+half} 4.895u 10n 10n 3.99u 8u)
vinn drive_n 0 pulse({cm+half} {cm-half} 4.895u 10n 10n 3.99u 8u)

xbench vdd vdd_ref vss drive_p drive_n clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog

.control
set num_threads=1
option klu
save outp outn clk_drive drive_p drive_n
tran 2n 12.1u 0 20n
let vdiff = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let clk = v(clk_drive)
set wr_singlescale
set wr_vecnames
wrdata late_step.txt vdiff vin clk
.endc

.end
