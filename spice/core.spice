* core

.include preamp.spice
.include sampler.spice

.subckt core holdp holdn inp inn track track_b mute mute_b clamp vcas_gm vbn vref bias_en vdd vss

* the cm loop closes here, sense to trim
xpreamp preamp_p preamp_n inp inn mute mute_b vcas_gm vbn vref sense sense bias_en vdd vss preamp
xsampler holdp holdn preamp_p preamp_n track track_b clamp vdd vss sampler

.ends core
