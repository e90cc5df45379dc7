* mute: switch edges against mute edges at the hold and track edges

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0 half=0.2

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
vinp drive_p 0 {cm+half}
vinn drive_n 0 {cm-half}

* analog level alone, with bias_en and clamp as the sequencer holds them once ready
vbias bias_drive 0 {vdd}
vclamp clamp_drive 0 0

xbench vdd vdd_ref vss drive_p drive_n clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog

.control
set num_threads=1
option klu
save vdd xbench.xdut.track xbench.xdut.mute
tran 5n 9u 0 50n

* the switch must open before the mute edge and close before the unmute edge
let switch_level = 0.5 * v(vdd)[0]
let mute_level = 0.45 * v(vdd)[0]
meas tran switch_open when v(xbench.xdut.track)=$&switch_level fall=2
meas tran mute_on when v(xbench.xdut.mute)=$&mute_level rise=2
meas tran switch_close when v(xbench.xdut.track)=$&switch_level rise=2
meas tran mute_off when v(xbench.xdut.mute)=$&mute_level fall=2
let mute_lag_hold_ns = (mute_on - switch_open) * 1e9
let mute_lag_track_ns = (mute_off - switch_close) * 1e9
print mute_lag_hold_ns mute_lag_track_ns
.endc

.end
