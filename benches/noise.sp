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
vbias bias_drive 0 {vdd}
vclamp clamp_drive 0 0
vinp drive_p 0 dc {cm} ac 0.5
vinn drive_n 0 dc {cm} ac -0.5

xbench vdd vdd_ref vss drive_p drive_n clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog

* hold keepers: a source behind a choke, joined to each hold node by a noiseless resistor that
* is opened in track, so that in hold the open hold nodes sit at their track operating point
* instead of leaking about 0.25 v away; the choke is open from 1 khz up, so the source sets the
* dc only, and the flattened node name reaches the hold node inside the harness from this level
vkeepp keep_sourcep 0 0
lkeepp keep_sourcep keep_chokep 1e9
rkeepp keep_chokep xbench.xdut.holdp 1 noisy=0
vkeepn keep_sourcen 0 0
lkeepn keep_sourcen keep_choken 1e9
rkeepn keep_choken xbench.xdut.holdn 1 noisy=0

* ngspice has no periodic noise analysis, so the sampled noise is the track-mode noise on the hold
* capacitors and the buffers add their own in hold; both are integrated from 1 khz, the span of a
* 1024-sample record
.control
set num_threads=1

* klu gives wrong .noise results
option sparse

* track: keepers open, their sources then set from the track operating point
alter rkeepp = 1e15
alter rkeepn = 1e15
op
let track_holdp = v(xbench.xdut.holdp)
let track_holdn = v(xbench.xdut.holdn)
let track_outp = v(outp)
let track_outn = v(outn)

ac lin 1 1k 1k
let gain_track = mag(v(xbench.xdut.holdp) - v(xbench.xdut.holdn))

* the trailing 1 adds a per-device summary to the integrated plots (noise2, noise4)
noise v(xbench.xdut.holdp, xbench.xdut.holdn) vinp dec 20 1k 1g 1
setplot noise2
print all > noise_track.txt

* hold: clock low, keepers closed at the track operating point
alter vkeepp dc = $&op1.track_holdp
alter vkeepn dc = $&op1.track_holdn
alter rkeepp = 1
alter rkeepn = 1
alter vclk dc=0
op
let hold_holdp = v(xbench.xdut.holdp)
let hold_holdn = v(xbench.xdut.holdn)
let hold_outp = v(outp)
let hold_outn = v(outn)
noise v(outp, outn) vinp dec 20 1k 1g 1
setplot noise4
print all > noise_hold.txt

* nodes of every device from the expanded netlist, so that the extracted core's devices, whose
* names are only numbers, can be grouped by the nets they touch; each line becomes
* "device value node,node,..." with the resistors' model width last; listing warns once for
* each model line it cuts short, and the device lines stay whole
listing e > noise_listing.txt
shell sh -c "grep -E '^ *[0-9]+ : [mr][.]' noise_listing.txt | sed -E 's/^ *[0-9]+ : //' | tr -s ' ' | cut -d' ' -f1-6 | sed 's/ /,/g; s/,/ /' | LC_ALL=C sort -k1,1 > noise_nodes.txt"

* device groups, first match on the line wins: the schematic's devices by instance path, the
* extracted core's devices by their nets (resistor segments by the width of their model, which
* tells the loads, the degeneration and the sense divider apart); a device that no pattern names
* falls to other, an extracted one to drawn_core
set groups = ( tails input_pairs bleeds bleed_mirror cascodes loads degeneration cm_loop sampler dummies drawn_core buffer_input_pairs buffer_tails buffer_folding buffer_cascodes buffer_mirrors buffer_output_stage bias clock bench keepers other )
set patterns = ( "^[^ ]*xpreamp[.]x[ab][.]xtail|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* ([^,]*_x[ab]_source_[pn],xbench[.]xdut[.]vbt,|[^,]*,xbench[.]xdut[.]vbt,[^,]*_x[ab]_source_)" "^[^ ]*xpreamp[.]x[ab][.]xin|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* [^,]*,xbench[.]in[pn]," "^[^ ]*xpreamp[.]xbleed(fixed)?[ab][pn][.]|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* ([^,]*xpreamp_drain_[ab][pn],[^,]*xpreamp_(bleed_fixed|vbleed),|[^,]*,[^,]*xpreamp_(bleed_fixed|vbleed),[^,]*xpreamp_drain_[ab][pn],)" "^[^ ]*xpreamp[.]xbleed(ref|fixeddiode|fixedoff)[.]|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* .*xpreamp_bleed_fixed" "^[^ ]*xpreamp[.]x(cas[pn]|straight|cross)|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* ([^,]*xcore[.]preamp_[pn],[^,]*,[^,]*xpreamp_drain_|[^,]*xpreamp_drain_[^,]*,[^,]*,[^,]*xcore[.]preamp_[pn],)" "^[^ ]*xpreamp[.]xrl[pn][.]|^r[.][^ ]*xcore[.]x[0-9]+[.][^ ]* .*,w=,1[.][4-7][0-9]*e[+]00" "^[^ ]*xpreamp[.]x[ab][.]xre[.]|^r[.][^ ]*xcore[.]x[0-9]+[.][^ ]* .*,w=,(9[.][0-9]*e-01|1[.][0-3][0-9]*e[+]00)" "^[^ ]*xpreamp[.]x(sense|cm|bleeddiode|bleedoff)|^r[.][^ ]*xcore[.]x[0-9]+[.][^ ]* .*,w=,[2-5][.][0-9]*e-01|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* (.*xpreamp_(cm_mirror|cm_tail|vbleed|sense_foot)|[^,]*,xbench[.]xdut[.](sense|vref),)" "^[^ ]*xsampler[.]|^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* .*(xsampler_|xdut[.]hold[pn],|xdut[.]track|xbench[.]clamp,)" "^[^ ]*xcore[.]x[0-9]+[.][^ ]* [^ ]* [^,]*(vdd|vss|source_[pn]),[^,]*(vdd|vss|source_[pn]),[^,]*(vdd|vss|source_[pn]),[^,]*(vdd|vss|source_[pn])," "^[^ ]*xdut[.]xcore[.]" "^[^ ]*xbuffer[pn][.]xin[pn][.]" "^[^ ]*xbuffer[pn][.]xtail" "^[^ ]*xbuffer[pn][.]xsource" "^[^ ]*xbuffer[pn][.]xcasc" "^[^ ]*xbuffer[pn][.]xmirror" "^[^ ]*xbuffer[pn][.]x(drive|sink|null|off)" "^[^ ]*xdut[.]xbias[.]" "^[^ ]*xdut[.]xclock[.]" "^[^ ]*xbench[.](r|xfixture)" "^r[.]rkeep" "." )

* one rms voltage a device: mos totals without their .1overf, .id and other parts, resistor
* totals without _1overf and _thermal
shell sh -c "echo '* noise groups' > noise_groups.cir; echo .control >> noise_groups.cir"
foreach mode track hold
  shell sh -c "grep -E '^onoise_total[._]' noise_{$mode}.txt | grep -v -E '^onoise_total[.]m[.].*[.](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs) ' | grep -v -E '^onoise_total_r[.].*_(1overf|thermal) ' | sed -E 's/^onoise_total[._]//; s/ = / /' | LC_ALL=C sort -k1,1 | LC_ALL=C join -a 1 - noise_nodes.txt > noise_{$mode}_rest.txt"
  shell sh -c "grep -E '^r[.]' noise_{$mode}_rest.txt | cut -d' ' -f2 | paste -sd ' ' - | sed 's/^/compose {$mode}_poly values 0 /' >> noise_groups.cir"
  let index = 1
  while index <= $#groups
    set group = $groups[$&index]
    set pattern = $patterns[$&index]
    shell sh -c "grep -E '$pattern' noise_{$mode}_rest.txt | cut -d' ' -f2 | paste -sd ' ' - | sed 's/^/compose {$mode}_{$group} values 0 /' >> noise_groups.cir; grep -v -E '$pattern' noise_{$mode}_rest.txt > noise_{$mode}_next.txt; mv noise_{$mode}_next.txt noise_{$mode}_rest.txt"
    let index = index + 1
  end
end
shell sh -c "echo .endc >> noise_groups.cir"

* sourcing loads an empty circuit, so this comes after both analyses
setplot const
source noise_groups.cir
setplot const
let track_groups_square = 0
let hold_groups_square = 0
foreach mode track hold
  foreach group $groups
    let {$mode}_{$group}_uvrms = 1e6 * sqrt(mean({$mode}_{$group}^2) * length({$mode}_{$group}))
    let {$mode}_groups_square = {$mode}_groups_square + {$mode}_{$group}_uvrms^2
  end
end

let holdp_track_v = op1.track_holdp
let holdn_track_v = op1.track_holdn
let holdp_hold_v = op2.hold_holdp
let holdn_hold_v = op2.hold_holdn
let outp_track_v = op1.track_outp
let outp_hold_v = op2.hold_outp
let differential_gain = ac1.gain_track
let track_uvrms = noise2.onoise_total * 1e6
let hold_uvrms = noise4.onoise_total * 1e6
let track_groups_uvrms = sqrt(track_groups_square)
let hold_groups_uvrms = sqrt(hold_groups_square)
let ktc_uvrms = sqrt(2 * 1.380649e-23 * 300 / 1.46e-12) * 1e6
let input_noise_uvrms = sqrt(track_uvrms^2 + hold_uvrms^2) / differential_gain
print holdp_track_v holdn_track_v holdp_hold_v holdn_hold_v outp_track_v outp_hold_v
print differential_gain track_uvrms hold_uvrms ktc_uvrms
foreach mode track hold
  foreach group $groups
    print {$mode}_{$group}_uvrms
  end
end
print track_groups_uvrms hold_groups_uvrms

* the estimate stands only if the groups add up to the totals, the poly resistors make noise and
* the hold nodes sit within 1 mv of their track operating point in hold
let sum_error = abs(track_groups_uvrms / track_uvrms - 1) + abs(hold_groups_uvrms / hold_uvrms - 1)
let keep_error = abs(holdp_hold_v - holdp_track_v) + abs(holdn_hold_v - holdn_track_v)
let track_poly_uvrms = 1e6 * sqrt(mean(track_poly^2) * length(track_poly))
if sum_error < 1e-3 & track_poly_uvrms > 0 & keep_error < 1e-3
  print input_noise_uvrms
else
  echo noise breakdown does not add up, the poly resistors are silent, or the hold nodes moved
end
.endc

.end
