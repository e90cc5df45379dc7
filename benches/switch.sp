* switch: on-resistance of the transmission gates in track across the hold window

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sampler.spice
.param vdd=1.8
.param centre=0.79

vdd vdd 0 {vdd}
vss vss 0 0

* gates as the clock driver leaves them in track
vtrack track 0 {vdd}
vtrackb track_b 0 0
vclamp clamp 0 0

* both sides swept together, so the clamp between the hold nodes sees no voltage
vcentre base 0 {centre*vdd}
vsweep level base 0
vforwardp inp level 1m
vbackp level holdp 1m
vforwardn inn level 1m
vbackn level holdn 1m

xsampler holdp holdn inp inn track track_b clamp vdd vss sampler

.control
set num_threads=1
let points = 85
dc vsweep -0.21 0.21 0.005

* a short or failed sweep prints nothing
let delta = 2m
let ronp = delta / abs(i(vforwardp))
let ronn = delta / abs(i(vforwardn))
let ron = ronp * (ronp ge ronn) + ronn * (ronn gt ronp)
if length(ron) = points
  let ron_max_ohm = vecmax(ron)
  let ron_bottom_ohm = ron[0]
  let ron_top_ohm = ron[points - 1]
  print ron_max_ohm ron_bottom_ohm ron_top_ohm
end
.endc

.end
