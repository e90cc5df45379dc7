* switch: on-resistance of the transmission gates in track across the hold window

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sampler.spice
.include ../spice/preamp.spice
.include ../spice/bias.spice
.param vdd=1.8
.param cm=1.0

* 3-sigma input offset, 30 samples of the offset row at tt with the core extracted
.param offset=9.23m
.csparam offset_3sigma = {offset}

vdd vdd 0 {vdd}
vss vss 0 0
vbiasen bias_en 0 {vdd}
vclamp clamp 0 0

* preamp at its operating point, as in the headroom bench
iref ref_gate vss 1u
xrefdiode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias

vmute mute 0 0
vmuteb mute_b 0 {vdd}
vinp drive_p 0 {cm}
vinn drive_n 0 {cm}
xpreamp outp outn drive_p drive_n mute mute_b vbt vref sense sense bias_en vdd vss preamp

* gates as the clock driver leaves them in track
vtrack track 0 {vdd}
vtrackb track_b 0 0

* both sides swept together, so the clamp between the hold nodes sees no voltage; vsweep runs
* from -1 to 1 and espan scales it to the window, so the point count does not hang on the span
vcentre base 0 {0.79*vdd}
vsweep unit 0 0
espan level base unit 0 0.21
vforwardp inp level 1m
vbackp level holdp 1m
vforwardn inn level 1m
vbackn level holdn 1m

xsampler holdp holdn inp inn track track_b clamp vdd vss sampler

.control
set num_threads=1
let swing = 0.2
let failed = 0

* held common mode and gain from the preamp in track
* the preamp output in track stands for the held common mode; the pedestal moves it by a few mV
op
if $sim_status ne 0
  let failed = 1
end
set opplot = $curplot
setplot const
let held_cm = ({$opplot}.outp + {$opplot}.outn) / 2
let common = @vinp[dc]

alter vinp dc = common + swing
alter vinn dc = common - swing
op
if $sim_status ne 0
  let failed = 1
end
set opplot = $curplot
setplot const
let held_gain = ({$opplot}.outp - {$opplot}.outn) / (2 * swing)
alter vinp dc = common
alter vinn dc = common

* window: swing times gain, half the offset and 20 mV each side
let span = swing * held_gain + offset_3sigma / 2 + 20m
alter vcentre dc = held_cm
alter espan gain = span

* power the preamp down for the sweep, because its cm loop takes gmin stepping at every point
* at the configuration's tolerances, about five times the run time; the sampler does not see it
alter vbiasen dc = 0

let points = 101
dc vsweep -1 1 0.02

* a short or failed sweep prints nothing
let delta = 2m
let ronp = delta / abs(i(vforwardp))
let ronn = delta / abs(i(vforwardn))
let ron = ronp * (ronp ge ronn) + ronn * (ronn gt ronp)
if length(ron) = points & failed eq 0
  let ron_max_ohm = vecmax(ron)
  let ron_bottom_ohm = ron[0]
  let ron_top_ohm = ron[points - 1]
  let sweep_bottom_v = v(level)[0]
  let sweep_top_v = v(level)[points - 1]
  let centre_v = held_cm
  let gain = held_gain
  print ron_max_ohm ron_bottom_ohm ron_top_ohm
  print sweep_bottom_v sweep_top_v centre_v gain
end
.endc

.end
