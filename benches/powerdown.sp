* powerdown: supply and reference pin current with enable low and the clock running

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include harness.spice
.param vdd=1.8
.param cm=1.0

vdd vdd 0 {vdd}
vddref vdd_ref 0 {vdd}
vss vss 0 0
vibias ref_out ibias 0
vclk clk_drive 0 pulse({vdd} 0 1u 2n 2n 3u 4u)
venable enable_drive 0 0
vreset reset_drive 0 {vdd}
vinp drive_p 0 {cm}
vinn drive_n 0 {cm}

xbench vdd vdd_ref vss drive_p drive_n clk_drive enable_drive reset_drive outp outn ready ibias ref_out harness

* the op of a powered-down macro leaves nodes floating, so the figure comes from a transient
* ngspice's own sparse solver: with klu the floating nodes stalled the time steps at ff_cold, where
* almost no leakage defines them
.control
set num_threads=1
save vdd#branch vibias#branch
tran 10n 30u 0 100n
meas tran supply_a avg vdd#branch from=20u to=30u
meas tran reference_a avg vibias#branch from=20u to=30u
let current_na = (reference_a - supply_a) * 1e9
print current_na
.endc

.end
