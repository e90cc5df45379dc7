* sfdr: 32 hold-centre samples of a 15/32 fs tone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0 reference=1u amplitude=0.2 tone=117.1875k

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
* analog level alone, with bias_en and clamp as the sequencer holds them once ready
vbias bias_drive 0 {vdd}
vclamp clamp_drive 0 0
vinp drive_p 0 sin({cm} {amplitude} {tone})
vinn drive_n 0 sin({cm} {-amplitude} {tone})

xbench vdd vdd_ref vss drive_p drive_n clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog reference={reference}

.control
set num_threads=1
option klu
save outp outn clk_drive
tran 5n 136u 0 100n
let vdiff = v(outp) - v(outn)
let clk = v(clk_drive)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt vdiff clk
.endc

.end
