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

* ngspice has no periodic noise analysis, so the sampled noise is the track-mode noise on the hold
* capacitors and the buffers add their own in hold; both are integrated from 1 khz, the span of a
* 1024-sample record
.control
set num_threads=1

* klu gives wrong .noise results
option sparse

ac lin 1 1k 1k
let gain_track = mag(v(xbench.xdut.holdp) - v(xbench.xdut.holdn))

* the trailing 1 adds a per-device summary to the integrated plots (noise2, noise4)
noise v(xbench.xdut.holdp, xbench.xdut.holdn) vinp dec 20 1k 1g 1
setplot noise2
print all > noise_track.txt
alter vclk dc=0
noise v(outp, outn) vinp dec 20 1k 1g 1
setplot noise4
print all > noise_hold.txt

* device groups, first match on the instance path wins
* the drawn core's devices have extracted names, so on the extracted netlist they fall to
* drawn_core as one group; a device that no pattern names falls to other
set groups = ( tails input_pairs bleeds cascodes resistors cm_loop sampler drawn_core buffer_input_pairs buffer_tails buffer_folding buffer_cascodes buffer_mirrors buffer_output_stage bias clock bench other )
set patterns = ( "xpreamp[.]x[ab][.]xtail" "xpreamp[.]x[ab][.]xin" "xpreamp[.]xbleed[ab]" "xpreamp[.]x(cas[pn]|straight|cross)" "xpreamp[.](xrl[pn]|x[ab][.]xre)[.]" "xpreamp[.]x(sense|cm|bleeddiode|bleedoff)" "xsampler[.]" "xdut[.]xcore[.]" "xbuffer[pn][.]xin[pn]" "xbuffer[pn][.]xtail" "xbuffer[pn][.]xsource" "xbuffer[pn][.]xcasc" "xbuffer[pn][.]xmirror" "xbuffer[pn][.]x(drive|sink|null|off)" "xdut[.]xbias[.]" "xdut[.]xclock[.]" "xbench[.](r|xfixture)" "." )

* one rms voltage a device: mos totals without their .1overf, .id and other parts, resistor
* totals without _1overf and _thermal
shell sh -c "echo '* noise groups' > noise_groups.cir; echo .control >> noise_groups.cir"
foreach mode track hold
  shell sh -c "grep -E '^onoise_total[._]' noise_{$mode}.txt | grep -v -E '^onoise_total[.]m[.].*[.](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs) ' | grep -v -E '^onoise_total_r[.].*_(1overf|thermal) ' > noise_{$mode}_rest.txt"
  shell sh -c "grep -E '^onoise_total_r[.]' noise_{$mode}_rest.txt | sed 's/.* //' | paste -sd ' ' - | sed 's/^/compose {$mode}_poly values 0 /' >> noise_groups.cir"
  let index = 1
  while index <= $#groups
    set group = $groups[$&index]
    set pattern = $patterns[$&index]
    shell sh -c "grep -E '$pattern' noise_{$mode}_rest.txt | sed 's/.* //' | paste -sd ' ' - | sed 's/^/compose {$mode}_{$group} values 0 /' >> noise_groups.cir; grep -v -E '$pattern' noise_{$mode}_rest.txt > noise_{$mode}_next.txt; mv noise_{$mode}_next.txt noise_{$mode}_rest.txt"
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

let differential_gain = ac1.gain_track
let track_uvrms = noise2.onoise_total * 1e6
let hold_uvrms = noise4.onoise_total * 1e6
let track_groups_uvrms = sqrt(track_groups_square)
let hold_groups_uvrms = sqrt(hold_groups_square)
let ktc_uvrms = sqrt(2 * 1.380649e-23 * 300 / 1.46e-12) * 1e6
let input_noise_uvrms = sqrt(track_uvrms^2 + hold_uvrms^2) / differential_gain
print differential_gain track_uvrms hold_uvrms ktc_uvrms
foreach mode track hold
  foreach group $groups
    print {$mode}_{$group}_uvrms
  end
end
print track_groups_uvrms hold_groups_uvrms

* the estimate stands only if the groups add up to the totals and the poly resistors make noise
let sum_error = abs(track_groups_uvrms / track_uvrms - 1) + abs(hold_groups_uvrms / hold_uvrms - 1)
let track_poly_uvrms = 1e6 * sqrt(mean(track_poly^2) * length(track_poly))
if sum_error < 1e-3 & track_poly_uvrms > 0
  print input_noise_uvrms
else
  echo noise breakdown does not add up, or the poly resistors are silent
end
.endc

.end
