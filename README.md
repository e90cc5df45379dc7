# risetrack

risetrack is a differential track-and-hold hard macro for the 10-bit SAR ADC of a low-power SKY130 microcontroller. It samples at 250 kS/s with a 0.8 Vpp differential input about a 1.0 V common mode, and it drives the SAR DAC (1 pF per side) through unity-gain buffers. Its preamplifier is muted in hold, so the open sampling switch sees a quiet node and the held sample does not follow the input.

```
             +------------------- core (drawn) --------------------+
 inp  ------>| preamp: A cascoded + B switched -- TG --+-- holdp    |--> buffer --> outp (1 pF)
 inn  ------>| RL to vdd, bleeds, cm loop      -- TG --+-- holdn    |--> buffer --> outn (1 pF)
             |                                   Chold  Chold clamp  |
             +-----^--------^-----------^-----------^---------^------+
 clk --------> clock_driver: track, track_b first, then mute, mute_b  |
 ibias ------> bias: mirrors, tail master vbt, cm reference, clamps --+ sense = trim
 enable, reset_n --> sequencer (rtl/sequencer.sv): bias_en, clamp, ready
```

The preamp is a unity-gain pair of transconductors, each an nfet_01v8_lvt pair (40 um by 1 um) with a res_high_po degeneration resistor between split tails. The tails are eleven 8 um by 8 um fingers each, mirrored from one finger of the same size, so their output resistance stays far above the degeneration down to the bottom of the input range. Transconductor A feeds the loads through cascodes whose gates sit at vdd and is never switched. Transconductor B feeds them through a quad of current switches, straight in track (the two add) and crossed in hold (B cancels A). The clock driver opens the transmission gates 3.7 ns to 8.7 ns before it mutes the preamp, at both edges. A slow cm loop trims pfet bleeds so that the preamp output sits at 0.79 vdd. It closes at the core's pins (sense to trim), so that the stability bench can break it on the drawn core. The input pairs sit in isolated p-wells tied to their sources. Each block is one hand-written SPICE file in spice/. The sizes come from the tables in risetrack/sizing.

The core (preamp, switches and hold capacitors) is drawn by layout/core.py in gdstk. It is 149.25 um by 157.8 um (23,549 um2) and is DRC and LVS clean as signoff runs them. Every macro figure below is simulated with the core's extracted netlist (capacitance only, coupling kept).

![Drawn core, from layout/plot.py](doc/core_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp, inn | in | analog input, 0.8 Vpp differential about 1.0 V |
| outp, outn | out | held output, common mode about 0.79 vdd, 1 pF per side |
| clk | in | sample clock, high = track (1 us), low = hold (3 us) |
| ibias | in | 1 uA reference current, sourced into the pin |
| bias_en | in | from the sequencer, low = power-down |
| clamp | in | from the sequencer, high = hold nodes shorted |

The sequencer (rtl/sequencer.sv) takes clk, reset_n and enable. bias_en follows enable at once, the clamp falls at the track edge where the two-flop synchroniser passes enable, and ready rises at the second hold edge after that. enable or reset_n low forces power-down at once.

## Results

The extracted figures come from ``signoff run signoff/risetrack.toml``, which simulates the drawn core from its extracted netlist and the other blocks from their schematics, with the kit's models and junction areas and estimated wire loads between the schematic blocks. The schematic figures come from ``signoff sim signoff/risetrack.toml BENCH --schematic --samples 0`` on the same netlists (the function bench from a copy that probes the schematic's net names, because the bench probes the extracted ones). Both ran at reltol 1e-5, vntol 1e-9 and abstol 1e-15, the tolerances of the configuration. The budget column is the plan's. The sign-off ends SIGNOFF OPEN, with only the parts in signoff/pending open.

| bench: figure | limit | budget | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|
| function: sample_error_pct | 2 % at tt, 5 % at every corner | | 1.21 % (ss_cold) | 0.35 % | 1.13 % (ss_cold) | met |
| sfdr: sfdr3_dbc | at least 60 dBc | 64 dBc | 68.0 dBc (ss_cold) | 74.5 dBc | 67.1 dBc (ss_cold) | met |
| sfdr: floor_dbc (own row) | at most -80 dBc | | -119.8 dBc (ff_hot) | -111.6 dBc | -103.8 dBc (ss_cold) | met |
| sfdr under mismatch, 10 samples at tt (own row) | at least 60 dBc | | | | 70.5 dBc | met |
| feedthrough: feedthrough_db | at most -75 dB | -85 dB | -200.9 dB (ff_cold) | -113.9 dB | -112.4 dB (ff_hot) | met |
| feedthrough under mismatch, 10 samples at tt | at most -75 dB (stretch -85 dB) | -80 dB | | | -103.6 dB | met |
| settling: error_pct | at most 0.05 % | 0.05 % at 250 ns | 0.0018 % (ff_hot) | 0.0020 % | 0.0033 % (ff_hot) | met |
| power: power_uw | at most 220 uW at tt | 151 uW | 150.1 uW | 150.1 uW | | met |
| powerdown: current_na | at most 500 nA | 250 nA | 56.6 nA (ff_hot) | 0.5 nA | 56.6 nA (ff_hot) | met |
| wakeup: wakeup_us | at most 16 us | 13.6 us | 13.55 us | 13.55 us | 13.55 us | met |
| wakeup: ready_early_error_pct (own row) | at most 0.05 % | | 0.020 % (ss_hot) | 0.015 % | 0.020 % (ss_hot) | met |
| stability: phase_margin_deg | at least 60 deg | 60 deg | 78.3 deg (ff_hot) | 78.7 deg | 74.4 deg (ss_cold) | met |
| function: mute_lag_hold_ns, mute_lag_track_ns (own rows) | 3 ns to 10 ns | 3 ns to 10 ns | 3.67 ns to 8.70 ns | 5.30 ns, 6.05 ns | 3.67 ns (ff_cold) to 8.70 ns (ss_hot) | met |
| noise: input_noise_uvrms | at most 150 uV (stretch) | 220 uV | 545 uV (ff_hot) | 490 uV | 532 uV (ff_hot) | unmet, stretch |
| offset: offset_mv, 30 samples at tt (own stretch row) | 3-sigma at most 10 mV | | | | mean -0.1 mV, 3-sigma 37.2 mV | unmet, stretch |
| model: sfdr3_error_db | at most 3 dB at tt | | | | | not built |
| sequencer, flow | failures 0, slack 0, violations 0 | | | | | not built |

Per corner (tt 1.8 V 27 C; ss 1.7 V with high R and C; ff 1.9 V with low R and C), each cell schematic / extracted:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function (%) | at most 5 | 0.44 / 0.35 | 1.21 / 1.13 | 0.32 / 0.23 | 0.57 / 0.48 | 0.35 / 0.46 |
| sfdr3 (dBc) | at least 60 | 74.3 / 74.5 | 68.0 / 67.1 | 71.6 / 71.6 | 72.7 / 72.9 | 72.3 / 72.1 |
| sfdr floor (dBc) | at most -80 | -134.3 / -111.6 | -150.3 / -103.8 | -126.3 / -109.0 | -131.0 / -108.4 | -119.8 / -107.8 |
| feedthrough (dB) | at most -75 | -203.6 / -113.9 | -203.6 / -115.3 | -205.9 / -113.4 | -200.9 / -114.3 | -202.2 / -112.4 |
| settling (%) | at most 0.05 | 0.0012 / 0.0020 | 0.0011 / 0.0018 | 0.0012 / 0.0025 | 0.0014 / 0.0023 | 0.0018 / 0.0033 |
| powerdown (nA) | at most 500 | 0.48 / 0.51 | 0.11 / 0.14 | 1.62 / 1.66 | 0.19 / 0.22 | 56.6 / 56.6 |
| wakeup (us) | at most 16 | 13.55 / 13.55 | 13.55 / 13.55 | 13.55 / 13.55 | 13.55 / 13.55 | 13.55 / 13.55 |
| wakeup_ready_valid (%) | at most 0.05 | 0.015 / 0.015 | 0.013 / 0.013 | 0.020 / 0.020 | 0.011 / 0.011 | 0.018 / 0.018 |
| stability (deg) | at least 60 | 82.9 / 78.7 | 78.9 / 74.4 | 79.0 / 74.7 | 87.7 / 83.7 | 78.3 / 78.3 |
| noise (uV, stretch) | at most 150 | 501 / 490 | 441 / 432 | 518 / 504 | 448 / 438 | 545 / 532 |
| held gain error (%) | | 0.90 / 0.71 | 2.45 / 2.29 | 0.66 / 0.49 | 1.16 / 0.97 | -0.67 / -0.88 |
| input_vds_min_v (V) | | 0.290 / 0.292 | 0.218 / 0.219 | 0.212 / 0.214 | 0.370 / 0.371 | 0.360 / 0.362 |

The drawn core alone, from ``signoff run signoff/core.toml`` (SIGNOFF PASS, DRC and LVS clean, area 23,549 um2), gives core_sfdr3 of 75.5 dBc at tt, 68.3 dBc at ss_cold, 71.9 dBc at ss_hot, 73.6 dBc at ff_cold and 71.3 dBc at ff_hot on the hold nodes, against a limit of 60 dBc. ``make converge`` ran the sfdr bench on the extracted core with the tolerances ten times tighter (reltol 1e-6). SFDR3 moved by 0.29 dB at tt, 0.02 dB at ss_cold, 0.09 dB at ss_hot, 0.27 dB at ff_cold and 0.34 dB at ff_hot, so the figures have converged. That check ran before the last change of the bias block (four clamp and switch pfets lengthened against leakage), which moved ff_hot by 0.44 dB and the other corners by less than 0.03 dB.

The held gain spreads from -0.88 % (ff_hot) to +2.29 % (ss_cold). The preamp's gain is 4 RL / (RE + 2/gm), reduced by the cm sense resistors. RL and RE are the same res_high_po, so their ratio holds over corners, and the spread comes from 2/gm of the input devices, which is larger when they are hot and slow. ``python3 -m risetrack.sizing.preamp`` gives 0.977 (ff_hot) to 1.019 (ss_cold) for the preamp alone. The held gain sits 0.4 % to 1.5 % above the preamp's (the function bench against that table), because the sampler's pedestal grows with the held voltage. The input devices keep 0.21 V of VDS at the top of the input range at the worst corner, against a VDSAT of 0.05 V to 0.075 V from the same table, so they stay saturated with 0.14 V of margin.

Mismatch is drawn at tt with fixed seeds (signoff's own): 10 samples for sfdr and feedthrough, 30 for offset. SFDR3 ranges from 70.5 dBc to 87.2 dBc over the ten samples. The offset before any trim is -0.1 mV mean with a 3-sigma of 37.2 mV, which misses the 10 mV of the project's stretch row. It has not yet been broken down by device.

On the schematic the feedthrough lies below the resolution of the simulation. On the extracted core it is -112 dB to -115 dB, set by the 7.6 fF of wiring between each hold node and its preamp output. The noise figure is an estimate from .noise in track (hold nodes) and in hold (outputs), integrated from 1 kHz, because ngspice has no periodic noise analysis. At tt on the extracted core, 438 uV comes from track mode (the drawn core) and 220 uV from the buffers in hold. The schematic breakdown puts 389 uV on the split tails and 188 uV on the bleeds (doc/failures.rst). The stretch row stays open.

The sign-off of the macro (20 rows at five corners, 50 mismatch samples and the planted fault) takes about 17 minutes on 8 cores, and that of the core about 2.5 minutes.

## Commands

| command | what it does |
|---|---|
| `make` | draws the core, builds the sequencer and runs every bench of the whole macro at tt, printing its figures (`make -j` runs them side by side) |
| `make test` | the test command: pytest on the measurement code, then `signoff run` of signoff/risetrack.toml and signoff/core.toml, then prints signoff/pending |
| `make layout` | writes build/gds/core.gds from layout/core.py |
| `make converge` | runs the sfdr bench at every corner with the tolerances ten times tighter than the configuration's |
| `make sizing` | sweeps the gm/ID, delay and switch tables and the preamp transfer in ngspice again |

`$PYTHON_EXE layout/plot.py` draws doc/core_layout.png from the GDS.

## Required tools

`signoff` is required. It is the project's sign-off: it runs every bench at every corner against the locked limits in signoff/risetrack.limits.toml and signoff/core.limits.toml, and for the core also DRC (KLayout and Magic), LVS (Magic and netgen) and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

The benches also need ngspice 45 with XSPICE d_cosim and its Icarus shim (ivlng), Icarus Verilog 13, Yosys with read_slang, Magic, netgen and KLayout, and Python 3.11 with numpy, pytest and gdstk (requirements.txt). The layout picture needs the klayout Python module. The SKY130 kit is read from `$PDK_ROOT/sky130A`.

## Layout of the repository

| path | content |
|---|---|
| spice/ | one block a file: transconductor, preamp, sampler, core, buffer, clock_driver, bias, risetrack (top) |
| benches/ | ngspice decks, one a figure, and the shared harness |
| layout/ | core.py, the gdstk script of the core, and plot.py for its picture |
| rtl/ | sequencer.sv, its d_cosim wrapper and Makefile |
| risetrack/ | measurement code run as each bench's post script, and the sizing sweeps |
| signoff/ | configurations of the macro and of the core, copies of the locked limits, pending list |
| tests/ | pytest tests, the cases that tests/cases/make_cases.py writes, and the planted faults in tests/faults |
| doc/ | design review table, design failure notes, core layout notes and picture |
