* power: mean supply power at 250 ks/s with a full-scale tone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0 amplitude=0.2 tone=117.1875k

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
* powered down at the operating point and woken through enable, so ready rises at 13 us
venable enable_drive 0 pwl(0 0 10n 0 12n {vdd})
vreset reset_drive 0 {vdd}
vinp drive_p 0 sin({cm} {amplitude} {tone} 12u)
vinn drive_n 0 sin({cm} {-amplitude} {tone} 12u)

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive reset_drive outp outn ready ibias ref_out harness

.control
set num_threads=1
option klu
save vdd vdd#branch vibias#branch
tran 2n 32u 0 50n
meas tran supply_a avg vdd#branch from=16u to=32u
meas tran reference_a avg vibias#branch from=16u to=32u
meas tran supply_v avg v(vdd) from=16u to=32u
let power_uw = supply_v * (reference_a - supply_a) * 1e6
print power_uw
.endc

.end
