* offset: held differential output with the inputs shorted at 1.0 v

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
* analog level alone, with bias_en and clamp as the sequencer holds them once ready
vbias bias_drive 0 {vdd}
vclamp clamp_drive 0 0

* one source feeds both inputs
vin drive 0 {cm}

xbench vdd vdd_ref vss drive drive clk_drive bias_drive clamp_drive outp outn ibias ref_out harness_analog

.control
set num_threads=1
option klu
save outp outn clk_drive
tran 5n 16u 0 100n
let vdiff = v(outp) - v(outn)
let clock_level = 0.5 * v(clk_drive)[0]

* fourth hold edge, then the centre of that hold
* a failed meas keeps the value it had, so both start out of range
let hold_edge = -1
let held = 1e3
meas tran hold_edge when v(clk_drive)=$&clock_level fall=4
let centre = hold_edge + 1.5u
meas tran held find vdiff at=$&centre
if hold_edge > 0 & abs(held) < 1
  let offset_mv = held * 1e3
  print offset_mv
else
  echo offset: hold edge or held value not found
end
.endc

.end
