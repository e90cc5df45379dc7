* risetrack

.include core.spice
.include buffer.spice
.include clock_driver.spice
.include bias.spice
.include ../build/spice/sequencer.spice

.subckt risetrack vdd vss inp inn outp outn clk ibias enable reset_n ready
xanalog vdd vss inp inn outp outn clk ibias bias_en clamp analog
xsequencer clk enable reset_n bias_en clamp ready vdd vss sequencer

* estimated wire loads of the sequencer's outputs across the macro
cwbiasen bias_en vss 40f
cwclamp clamp vss 20f
.ends risetrack

.subckt analog vdd vss inp inn outp outn clk ibias bias_en clamp

* the cm loop of the preamp closes at the core pins, sense to trim, so that it can be broken for ac
xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense sense bias_en vdd vss core

* hold buffers at unity gain
xbufferp outp holdp outp vbn vbp vbpc bias_en vdd vss buffer
xbuffern outn holdn outn vbn vbp vbpc bias_en vdd vss buffer

xclock track track_b mute mute_b clk bias_en vdd vss clock_driver
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias

* estimated wire loads between the schematic blocks; the drawn core's pins carry their own
cwoutp outp vss 30f
cwoutn outn vss 30f
cwtrack track vss 50f
cwtrackb track_b vss 50f
cwmute mute vss 50f
cwmuteb mute_b vss 50f
cwholdp holdp vss 20f
cwholdn holdn vss 20f
cwvbn vbn vss 30f
cwvbp vbp vss 20f
cwvbpc vbpc vss 20f
.ends analog
