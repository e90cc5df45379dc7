* core_sfdr: 32 hold-centre samples of the core alone, 15/32 fs tone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.param vdd=1.8
.param cm=1.0 amplitude=0.2 tone=117.1875k

* the clock driver runs the mute inverters from vdd, so mute and mute_b swing to vdd
.param mute_high={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vinp drive_p 0 sin({cm} {amplitude} {tone})
vinn drive_n 0 sin({cm} {-amplitude} {tone})
rsourcep drive_p inp 1k
rsourcen drive_n inn 1k

* switch edges as the clock driver gives them, mute edges 5 ns later at both edges
vtrack track 0 pulse({vdd} 0 1u 1n 1n 3u 4u)
vtrackb track_b 0 pulse(0 {vdd} 1u 1n 1n 3u 4u)
vmute mute 0 pulse(0 {mute_high} 1.005u 1n 1n 3u 4u)
vmuteb mute_b 0 pulse({mute_high} 0 1.005u 1n 1n 3u 4u)

* tail bias as the bias block gives it, 1 ua into the tail master
ibt vdd vbt 1u
xdiodetail vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail finger, as in the bias block
vref vref 0 {0.474*vdd}
vclamp clamp 0 0
vbiasen bias_en 0 {vdd}

* cm loop closed at the core pins, as in the macro
xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense sense bias_en vdd vss core

* hold buffer inputs and their wires, about 35 ff per side
xloadp holdp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ buffer input pair gate and its wire, estimated
xloadn holdn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xloadp

.control
set num_threads=1
save holdp holdn track
tran 5n 136u
let vdiff = v(holdp) - v(holdn)
let clk = v(track)
set wr_singlescale
set wr_vecnames
wrdata core_sfdr.txt vdiff clk
.endc

.end
