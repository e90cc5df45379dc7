* stability: loop gain of the hold buffer and of the preamp cm loop, each broken in turn

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/risetrack.spice
.param vdd=1.8
.param cm=1.0

vdd vdd 0 {vdd}
vss vss 0 0
venable enable_drive 0 {vdd}
renable enable_drive bias_en 1k
vclamp clamp_drive 0 0
rclamp clamp_drive clamp 1k
iref ref_gate vss 1u
xrefdiode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias

* hold buffer at unity gain into its load, broken between output and inverting input
vhold hold 0 {0.79*vdd}
xbuffer buffer_out hold buffer_inn vbn vbp vbpc bias_en vdd vss buffer
xload buffer_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cwire buffer_out vss 30f
lbuffer buffer_out buffer_inn 1e6
vbufferinject buffer_inject 0 dc 0 ac 1
cbufferinject buffer_inject buffer_inn 1

* cm loop in track (clk high) and in hold (clk low), broken between sense and trim
vinp inp_drive 0 {cm}
vinn inn_drive 0 {cm}
rinp inp_drive inp 1k
rinn inn_drive inn 1k
vtrack clk_track 0 {vdd}
vhold_clk clk_hold 0 0
xclocktrack track_t track_bt mute_t mute_bt clk_track bias_en vdd vss clock_driver
xclockhold track_h track_bh mute_h mute_bh clk_hold bias_en vdd vss clock_driver
xcoretrack holdp_t holdn_t inp inn track_t track_bt mute_t mute_bt clamp vbt vref sense_t trim_t bias_en vdd vss core
xcorehold holdp_h holdn_h inp inn track_h track_bh mute_h mute_bh clamp vbt vref sense_h trim_h bias_en vdd vss core
ltrack sense_t trim_t 1e6
vtrackinject track_inject 0 dc 0 ac 1
ctrackinject track_inject trim_t 1
lhold sense_h trim_h 1e6
vholdinject hold_inject 0 dc 0 ac 1
choldinject hold_inject trim_h 1

.control
set num_threads=1
ac dec 40 10 1g
let loop_buffer = -v(buffer_out) / v(buffer_inn)
let loop_track = -v(sense_t) / v(trim_t)
let loop_hold = -v(sense_h) / v(trim_h)
let db_buffer = db(loop_buffer)
let db_track = db(loop_track)
let db_hold = db(loop_hold)
let phase_buffer = 180 / pi * cph(loop_buffer)
let phase_track = 180 / pi * cph(loop_track)
let phase_hold = 180 / pi * cph(loop_hold)
meas ac dc_gain_buffer_db find db_buffer at=10
meas ac dc_gain_cm_db find db_track at=10
meas ac unity_buffer_hz when db_buffer=0 fall=1
meas ac unity_track_hz when db_track=0 fall=1
meas ac unity_hold_hz when db_hold=0 fall=1
meas ac phase_at_unity_buffer find phase_buffer when db_buffer=0 fall=1
meas ac phase_at_unity_track find phase_track when db_track=0 fall=1
meas ac phase_at_unity_hold find phase_hold when db_hold=0 fall=1
let margin_buffer_deg = 180 + phase_at_unity_buffer
let margin_cm_track_deg = 180 + phase_at_unity_track
let margin_cm_hold_deg = 180 + phase_at_unity_hold
let phase_margin_deg = margin_buffer_deg
if margin_cm_track_deg < phase_margin_deg
  let phase_margin_deg = margin_cm_track_deg
end
if margin_cm_hold_deg < phase_margin_deg
  let phase_margin_deg = margin_cm_hold_deg
end
print margin_buffer_deg margin_cm_track_deg margin_cm_hold_deg phase_margin_deg
.endc

.end
