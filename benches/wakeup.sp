* wakeup: enable just after and just before a track edge, the macro's own sequencer acting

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
vreset reset_drive 0 {vdd}

* first wake 50 ns after the track edge at 4 us, the slowest phase for the synchroniser, kept on
* until about 29 us after ready for the steady held value; then 10 us of power-down and a second wake
* 50 ns before the track edge at 56 us, the fastest phase
venable enable_drive 0 pwl(0 0 4.05u 0 4.052u {vdd} 46u {vdd} 46.002u 0 55.95u 0 55.952u {vdd})

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive reset_drive outp outn ready ibias ref_out harness

.control
set num_threads=1
option klu
save vdd outp outn clk_drive enable_drive ready xbench.xdut.bias_en xbench.xdut.clamp
tran 5n 72u 0 50n
let vdiff = v(outp) - v(outn)
let clk = v(clk_drive)
let enable = v(enable_drive)
let bias_en = v(xbench.xdut.bias_en)
let clamp = v(xbench.xdut.clamp)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vdiff clk enable ready bias_en clamp
* each output against vdd through the power-down that the first enable fall starts from operation,
* up to the second wake, both edges found on the enable drive itself
let enable_half = v(vdd)[0] / 2
meas tran pd_start when v(enable_drive)=$&enable_half fall=1
meas tran pd_stop when v(enable_drive)=$&enable_half rise=2
meas tran pd_outp_max max v(outp) from=$&pd_start to=$&pd_stop
meas tran pd_outn_max max v(outn) from=$&pd_start to=$&pd_stop
meas tran pd_vdd min v(vdd) from=$&pd_start to=$&pd_stop
let pd_out_max = pd_outp_max
if pd_outn_max > pd_outp_max
  let pd_out_max = pd_outn_max
end
let powerdown_out_margin_mv = (pd_vdd - pd_out_max) * 1e3
print powerdown_out_margin_mv
.endc

.end
