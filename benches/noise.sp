* noise: estimate from .noise in track and in hold, input-referred

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 {vdd}
venable enable_drive 0 {vdd}
vclamp clamp_drive 0 0
vinp drive_p 0 dc {cm} ac 0.5
vinn drive_n 0 dc {cm} ac -0.5

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive clamp_drive outp outn ibias ref_out harness

* ngspice has no periodic noise analysis, so the sampled noise is the track-mode noise on the hold
* capacitors and the buffers add their own in hold; both are integrated from 1 khz, the span of a
* 1024-sample record
.control
set num_threads=1
ac lin 1 1k 1k
let gain_track = mag(v(xbench.xdut.holdp) - v(xbench.xdut.holdn))
noise v(xbench.xdut.holdp, xbench.xdut.holdn) vinp dec 20 1k 1g
alter vclk dc=0
noise v(outp, outn) vinp dec 20 1k 1g
setplot const
let differential_gain = ac1.gain_track
let track_uvrms = noise2.onoise_total * 1e6
let hold_uvrms = noise4.onoise_total * 1e6
let ktc_uvrms = sqrt(2 * 1.380649e-23 * 300 / 1.46e-12) * 1e6
let input_noise_uvrms = sqrt(track_uvrms^2 + hold_uvrms^2) / differential_gain
print differential_gain track_uvrms hold_uvrms ktc_uvrms input_noise_uvrms
.endc

.end
