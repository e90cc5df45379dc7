* core

.include preamp.spice
.include sampler.spice

.subckt core holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense trim bias_en vdd vss

xpreamp preamp_p preamp_n inp inn mute mute_b vbt vref sense trim bias_en vdd vss preamp
xsampler holdp holdn preamp_p preamp_n track track_b clamp vdd vss sampler

.ends core
