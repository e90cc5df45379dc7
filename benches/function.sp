* function: staircase of eight held levels

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8

* levels span 0.8 v differential in scrambled order
.param step=0.8/7
.param l0={-0.4+3*step} l1={-0.4+6*step} l2={-0.4} l3={-0.4+5*step}
.param l4={-0.4+2*step} l5={0.4} l6={-0.4+step} l7={-0.4+4*step}
.param cm=1.0

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
venable enable_drive 0 {vdd}
vclamp clamp_drive 0 0
vinp drive_p 0 pwl(0 {cm+l0/2} 3.995u {cm+l0/2} 4.005u {cm+l1/2} 7.995u {cm+l1/2} 8.005u {cm+l2/2} 11.995u {cm+l2/2}
+ 12.005u {cm+l3/2} 15.995u {cm+l3/2} 16.005u {cm+l4/2} 19.995u {cm+l4/2} 20.005u {cm+l5/2} 23.995u {cm+l5/2}
+ 24.005u {cm+l6/2} 27.995u {cm+l6/2} 28.005u {cm+l7/2})
vinn drive_n 0 pwl(0 {cm-l0/2} 3.995u {cm-l0/2} 4.005u {cm-l1/2} 7.995u {cm-l1/2} 8.005u {cm-l2/2} 11.995u {cm-l2/2}
+ 12.005u {cm-l3/2} 15.995u {cm-l3/2} 16.005u {cm-l4/2} 19.995u {cm-l4/2} 20.005u {cm-l5/2} 23.995u {cm-l5/2}
+ 24.005u {cm-l6/2} 27.995u {cm-l6/2} 28.005u {cm-l7/2})

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive clamp_drive outp outn ibias ref_out harness

.control
set num_threads=1
save outp outn drive_p drive_n clk_drive vdd xbench.xdut.holdp xbench.xdut.holdn xbench.xdut.track xbench.xdut.mute
+ xbench.xdut.xcore.xpreamp_drain_ap xbench.xdut.xcore.xpreamp_drain_an xbench.xdut.xcore.xpreamp_drain_bp
+ xbench.xdut.xcore.xpreamp_drain_bn xbench.xdut.xcore.xpreamp_xa_source_p xbench.xdut.xcore.xpreamp_xa_source_n
+ xbench.xdut.xcore.xpreamp_xb_source_p xbench.xdut.xcore.xpreamp_xb_source_n
tran 5n 32u

* the switch must open before the mute edge and close before the unmute edge
let switch_level = 0.5 * v(vdd)[0]
let mute_level = 0.45 * v(vdd)[0]
meas tran switch_open when v(xbench.xdut.track)=$&switch_level fall=2
meas tran mute_on when v(xbench.xdut.mute)=$&mute_level rise=2
meas tran switch_close when v(xbench.xdut.track)=$&switch_level rise=2
meas tran mute_off when v(xbench.xdut.mute)=$&mute_level fall=2
let mute_lag_hold_ns = (mute_on - switch_open) * 1e9
let mute_lag_track_ns = (mute_off - switch_close) * 1e9
print mute_lag_hold_ns mute_lag_track_ns

* input devices at the top of the range, late in the tracks of the +0.4 v (inp at 1.2 v) and -0.4 v
* (inn at 1.2 v) levels; taken from nets of the drawn core's extracted netlist, whose devices have
* no schematic names to probe, so a run with --schematic stops here
let drain_source_ap = v(xbench.xdut.xcore.xpreamp_drain_ap) - v(xbench.xdut.xcore.xpreamp_xa_source_p)
meas tran vds_ap find drain_source_ap at=20.9u
let drain_source_bp = v(xbench.xdut.xcore.xpreamp_drain_bp) - v(xbench.xdut.xcore.xpreamp_xb_source_p)
meas tran vds_bp find drain_source_bp at=20.9u
let drain_source_an = v(xbench.xdut.xcore.xpreamp_drain_an) - v(xbench.xdut.xcore.xpreamp_xa_source_n)
meas tran vds_an find drain_source_an at=8.9u
let drain_source_bn = v(xbench.xdut.xcore.xpreamp_drain_bn) - v(xbench.xdut.xcore.xpreamp_xb_source_n)
meas tran vds_bn find drain_source_bn at=8.9u
let input_vds_min_v = vds_ap
if vds_bp < input_vds_min_v
  let input_vds_min_v = vds_bp
end
if vds_an < input_vds_min_v
  let input_vds_min_v = vds_an
end
if vds_bn < input_vds_min_v
  let input_vds_min_v = vds_bn
end
print input_vds_min_v

let vdiff = v(outp) - v(outn)
let vin = v(drive_p) - v(drive_n)
let clk = v(clk_drive)
let vcm = (v(xbench.xdut.holdp) + v(xbench.xdut.holdn)) / 2
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff vin clk vcm
.endc

.end
