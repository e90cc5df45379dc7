* wakeup: enable just after and just before a track edge, sequencer rtl acting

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
vreset reset_n 0 {vdd}

* first wake 50 ns after the track edge at 8 us, the slowest phase for the synchroniser, then
* power-down, then a second wake 50 ns before the track edge at 44 us, the fastest phase
venable enable 0 pwl(0 0 8.05u 0 8.052u {vdd} 30u {vdd} 30.002u 0 43.95u 0 43.952u {vdd})

* sequencer rtl through icarus, one vector each way; a single threshold at vdd/2, because an
* unknown band between two thresholds turns one clk edge into two
aadc [ reset_n enable clk_drive ] [ reset_n_d enable_d clk_d ] adc
asequencer [ reset_n_d enable_d clk_d ] [ ready_d clamp_d bias_en_d ] sequencer
adac [ ready_d clamp_d bias_en_d ] [ ready clamp_drive enable_drive ] dac
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive clamp_drive outp outn ibias ref_out harness

.control
set num_threads=1
save outp outn clk_drive enable ready
tran 5n 60u
let vdiff = v(outp) - v(outn)
let clk = v(clk_drive)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vdiff clk enable ready
.endc

.end
