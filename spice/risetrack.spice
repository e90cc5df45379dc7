* risetrack

.include core.spice
.include buffer.spice
.include clock_driver.spice
.include bias.spice

.subckt risetrack vdd vss inp inn outp outn clk ibias bias_en clamp

* the cm loop of the preamp closes at the core pins, sense to trim, so that it can be broken for ac
xcore holdp holdn inp inn track track_b mute mute_b clamp vbt vref sense sense bias_en vdd vss core

* hold buffers at unity gain
xbufferp outp holdp outp vbn vbp vbpc bias_en vdd vss buffer
xbuffern outn holdn outn vbn vbp vbpc bias_en vdd vss buffer

xclock track track_b mute mute_b clk bias_en vdd vss clock_driver
xbias vbn vbp vbpc vbt vref ibias bias_en clamp vdd vss bias

* estimated wire loads between blocks
cwholdp holdp vss 15f
cwholdn holdn vss 15f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwtrack track vss 25f
cwtrackb track_b vss 25f
cwmute mute vss 20f
cwmuteb mute_b vss 20f
cwvbn vbn vss 30f
cwvbp vbp vss 20f
cwvbpc vbpc vss 20f
cwvbt vbt vss 20f
cwvref vref vss 15f
cwclamp clamp vss 10f

.ends risetrack
