* core_sfdr: 32 hold-centre samples of the core alone, 15/32 fs tone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/clock_driver.spice
.include ../spice/bias.spice
.param vdd=1.8
.param cm=1.0 amplitude=0.2 tone=117.1875k

vdd vdd 0 {vdd}
vss vss 0 0
vinp drive_p 0 sin({cm} {amplitude} {tone})
vinn drive_n 0 sin({cm} {-amplitude} {tone})
rsourcep drive_p inp 1k
rsourcen drive_n inn 1k

* clock, enable and clamp as the sequencer leaves them once ready
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
rclock clk_drive clk 200
vbias bias_drive 0 {vdd}
rbias bias_drive bias_en 1k
vclamp clamp_drive 0 0
rclamp clamp_drive clamp 1k

* 1 ua reference from a pfet mirror, as in the macro's benches
iref ref_gate vss 1u
xrefdiode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* neighbours of the core, cm loop closed at the core pins as in the macro
xclock track track_b mute mute_b clk bias_en vdd vss clock_driver
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias
xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense sense bias_en vdd vss core

* wires from the clock driver, and the hold buffers' input pairs with their wires, estimated
cwtrack track vss 50f
cwtrackb track_b vss 50f
cwmute mute vss 50f
cwmuteb mute_b vss 50f
cwholdp holdp vss 20f
cwholdn holdn vss 20f
xloadp holdp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ buffer input pair gate, estimated
xloadn holdn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xloadp

.control
set num_threads=1
option klu
save holdp holdn clk
tran 5n 136u 0 100n
let vdiff = v(holdp) - v(holdn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata core_sfdr.txt vdiff clk
.endc

.end
