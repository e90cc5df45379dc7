* headroom: tail and input-device margins of the preamp at the ends of the input common-mode window

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/preamp.spice
.include ../spice/bias.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
vbiasen bias_en 0 {vdd}
vclamp clamp 0 0

* reference from a pfet mirror, as the fixture gives it
iref ref_gate vss 1u
xrefdiode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefout ibias ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias

* track, quad high level at vdd
vmute mute 0 0
vmuteb mute_b 0 {vdd}

vinp drive_p 0 1.0
vinn drive_n 0 1.0
rsourcep drive_p inp 1k
rsourcen drive_n inn 1k

* cm loop closed, sense to trim
xpreamp outp outn inp inn mute mute_b vbt vref sense sense bias_en vdd vss preamp

.control
set num_threads=1
let reference = vector(3)
let reference[0] = 1u
let reference[1] = 0.9u
let reference[2] = 1.1u
let tail_margin = vector(3)
let input_margin = vector(3)
let cascode_margin = vector(3)
let tails = vector(8)
let inputs = vector(8)
let cascodes = vector(8)
let output_cm = vector(2)
let trim_share = vector(2)

* a failed operating point leaves the device vectors at their last solution, so any failure
* withholds every margin
let failed = 0
let index = 0
while index < 3
  alter iref dc = reference[index]

  * bottom of the input range at cm 0.9 v, each side in turn
  let side = 0
  while side < 2
    if side eq 0
      alter vinp dc = 0.7
      alter vinn dc = 1.1
    else
      alter vinp dc = 1.1
      alter vinn dc = 0.7
    end
    op
    if $sim_status ne 0
      let failed = 1
    end
    set opplot = $curplot
    setplot const
    let slot = 4 * side
    let tails[slot] = @m.xpreamp.xa.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xpreamp.xa.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
    let tails[slot + 1] = @m.xpreamp.xa.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xpreamp.xa.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
    let tails[slot + 2] = @m.xpreamp.xb.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xpreamp.xb.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
    let tails[slot + 3] = @m.xpreamp.xb.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xpreamp.xb.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
    if index eq 0 & side eq 0
      let output_cm[0] = ({$opplot}.outp + {$opplot}.outn) / 2
      let trim_share[0] = 100 * @m.xpreamp.xbleedap.msky130_fd_pr__pfet_01v8[id] / (@m.xpreamp.xbleedap.msky130_fd_pr__pfet_01v8[id] + @m.xpreamp.xbleedfixedap.msky130_fd_pr__pfet_01v8[id])
    end
    destroy all
    let side = side + 1
  end
  let tail_margin[index] = vecmin(tails)

  * top of the input range at cm 1.1 v, each side in turn; the cascode and straight switch
  * above the high input sit at the bottom of the output swing at the same time
  let side = 0
  while side < 2
    if side eq 0
      alter vinp dc = 1.3
      alter vinn dc = 0.9
    else
      alter vinp dc = 0.9
      alter vinn dc = 1.3
    end
    op
    if $sim_status ne 0
      let failed = 1
    end
    set opplot = $curplot
    setplot const
    let slot = 4 * side
    let inputs[slot] = @m.xpreamp.xa.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xa.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let inputs[slot + 1] = @m.xpreamp.xa.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xa.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let inputs[slot + 2] = @m.xpreamp.xb.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xb.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let inputs[slot + 3] = @m.xpreamp.xb.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xb.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let cascodes[slot] = @m.xpreamp.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let cascodes[slot + 1] = @m.xpreamp.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let cascodes[slot + 2] = @m.xpreamp.xstraightp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xstraightp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let cascodes[slot + 3] = @m.xpreamp.xstraightn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpreamp.xstraightn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if index eq 0 & side eq 0
      let output_cm[1] = ({$opplot}.outp + {$opplot}.outn) / 2
      let trim_share[1] = 100 * @m.xpreamp.xbleedap.msky130_fd_pr__pfet_01v8[id] / (@m.xpreamp.xbleedap.msky130_fd_pr__pfet_01v8[id] + @m.xpreamp.xbleedfixedap.msky130_fd_pr__pfet_01v8[id])
    end
    destroy all
    let side = side + 1
  end
  let input_margin[index] = vecmin(inputs)
  let cascode_margin[index] = vecmin(cascodes)

  let index = index + 1
end

* rows judge the least margin over the reference window
let tail_margin_v = vecmin(tail_margin)
let input_margin_v = vecmin(input_margin)
let cascode_margin_v = vecmin(cascode_margin)
let tail_margin_nominal_ibias_v = tail_margin[0]
let input_margin_nominal_ibias_v = input_margin[0]
let cascode_margin_nominal_ibias_v = cascode_margin[0]
let tail_margin_low_ibias_v = tail_margin[1]
let input_margin_low_ibias_v = input_margin[1]
let cascode_margin_low_ibias_v = cascode_margin[1]
let tail_margin_high_ibias_v = tail_margin[2]
let input_margin_high_ibias_v = input_margin[2]
let cascode_margin_high_ibias_v = cascode_margin[2]

* output cm and trimmed share of xbleedap at each end, 1 ua
let output_cm_bottom_v = output_cm[0]
let output_cm_top_v = output_cm[1]
let trim_share_bottom_pct = trim_share[0]
let trim_share_top_pct = trim_share[1]

if failed eq 0
  print tail_margin_v input_margin_v cascode_margin_v
  print tail_margin_nominal_ibias_v input_margin_nominal_ibias_v cascode_margin_nominal_ibias_v
  print tail_margin_low_ibias_v input_margin_low_ibias_v cascode_margin_low_ibias_v
  print tail_margin_high_ibias_v input_margin_high_ibias_v cascode_margin_high_ibias_v
  print output_cm_bottom_v output_cm_top_v trim_share_bottom_pct trim_share_top_pct
end
.endc

.end
