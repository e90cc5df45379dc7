# risetrack

risetrack is a differential track-and-hold hard macro for the 10-bit SAR ADC of a low-power SKY130 microcontroller. It samples at 250 kS/s with a 0.8 Vpp differential input about a 1.0 V common mode, and it drives the SAR DAC (1 pF per side) through unity-gain buffers. Its preamplifier is muted in hold, so the open sampling switch sees a quiet node and the held sample does not follow the input. A wake-up sequencer inside the macro brings it up from power-down on one enable pin and raises ready once the held outputs are valid. The reference manual is [doc/datasheet.rst](doc/datasheet.rst).

```
             +------------------- core (drawn) --------------------+
 inp  ------>| preamp: A cascoded + B switched -- TG --+-- holdp    |--> buffer --> outp (1 pF)
 inn  ------>| RL to vdd, bleeds, cm loop      -- TG --+-- holdn    |--> buffer --> outn (1 pF)
             |                                   Chold  Chold clamp  |
             +-----^--------^-----------^-----------^---------^------+
 clk --------> clock_driver: track, track_b first, then mute, mute_b  |
 ibias ------> bias: mirrors, tail master vbt, cm reference, clamps --+ sense = trim
 enable -----> sequencer (routed standard cells): bias_en, clamp -----+
 reset_n ----> sequencer                          ready --> ready
```

## Results

``signoff run signoff/risetrack.toml`` ends SIGNOFF PASS: every locked row is met and the faults are caught. The stretch rows are printed and gate nothing. signoff/pending still lists the two stretch rows (noise and offset) and the crossed-corner case below, under the project's own keys. In CI the two configurations take about 37 minutes on 8 cores, and the whole of .ci/run 40 minutes. Three sources give the columns:

- extracted: ``signoff run signoff/risetrack.toml``, with the drawn core simulated from its extracted netlist (capacitance only, coupling kept) and the buffers, clock driver, bias and routed sequencer from their netlists with estimated wire loads;
- schematic: ``signoff sim ... --schematic --samples 0`` on the same configuration. function, power, powerdown and wakeup ran again with the sequencer inside the macro, function from a copy of its deck that probes the schematic's net names. The sfdr, feedthrough, settling, stability and noise figures are those of the previous sign-off's schematic runs, whose analog netlists are unchanged and whose decks differ only in the harness's name;
- model: ``make model``, the behavioural model fitted at each corner to block runs of the extracted core and run on the same record.

All of them ran at reltol 1e-5, vntol 1e-9 and abstol 1e-15, the configuration's tolerances. signoff's own table labels these runs "schematic", because the other blocks are not drawn; only the core is extracted.

| row: figure | limit | model, tt / worst | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|
| function: sample_error_pct | 2 % at tt, 5 % at every corner | | 1.21 % (ss_cold) | 0.35 % | 1.13 % (ss_cold) | met |
| sfdr: sfdr3_dbc | at least 60 dBc | 76.6 / 67.9 dBc (ss_cold) | 68.0 dBc (ss_cold) | 74.5 dBc | 67.1 dBc (ss_cold) | met |
| sfdr: floor_dbc (own row) | at most -80 dBc | | -119.8 dBc (ff_hot) | -111.6 dBc | -103.8 dBc (ss_cold) | met |
| sfdr, 10 mismatch samples at tt (own row) | at least 60 dBc | | | | 70.5 dBc | met |
| model: sfdr3_error_db | at most 3 dB at tt | 2.09 dB at tt, 2.14 dB worst (ff_cold) | | | | met |
| feedthrough: feedthrough_db | at most -75 dB | -115.1 / -113.5 dB (ff_hot) | below resolution | -113.9 dB | -112.4 dB (ff_hot) | met |
| feedthrough, 10 mismatch samples at tt | at most -75 dB (stretch -85 dB) | | | | -103.6 dB | met |
| settling: error_pct | at most 0.05 % | 0.0001 % / 0.0008 % (ss_hot) | 0.0018 % (ff_hot) | 0.0020 % | 0.0033 % (ff_hot) | met |
| power: power_uw | at most 220 uW at tt | | 150.2 uW | 150.1 uW | | met |
| powerdown: current_na, clock running | at most 500 nA | | 146.2 nA (ff_hot) | 61.5 nA | 146.1 nA (ff_hot) | met |
| wakeup: wakeup_us | at most 16 us | | 13.55 us | 13.55 us | 13.55 us | met |
| wakeup: ready_early_error_pct (own row) | at most 0.05 % | | 0.020 % (ss_hot) | 0.016 % | 0.020 % (ss_hot) | met |
| stability: phase_margin_deg | at least 60 deg | | 78.3 deg (ff_hot) | 78.7 deg | 74.4 deg (ss_cold) | met |
| mute: mute_lag_hold_ns, mute_lag_track_ns (own rows) | 3 ns to 10 ns | | | 5.30 ns, 6.05 ns | 3.67 ns (ff_cold) to 8.70 ns (ss_hot) | met |
| sequencer: failures | 0 | | | 0 (RTL in Icarus) | | met |
| flow: slack_slow_ns, slack_fast_ns, violations | at least 0 ns, at least 0 ns, 0 | | | 0.663 ns, 0.166 ns, 0 (routed, 5 % derate) | | met |
| noise: input_noise_uvrms (estimate) | at most 150 uV (stretch) | 508 / 566 uV (ff_hot) | 545 uV (ff_hot) | 490 uV | 532 uV (ff_hot) | unmet, stretch |
| offset: offset_mv, 30 samples at tt (own stretch row) | 3-sigma at most 10 mV | | | | mean -0.1 mV, 3-sigma 37.2 mV | unmet, stretch |

Per corner, extracted (tt 1.8 V 27 C; ss 1.7 V with high R and C; ff 1.9 V with low R and C), with the model's figure after the slash where it has one:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function (%) | at most 5 | 0.35 | 1.13 | 0.23 | 0.48 | 0.46 |
| held gain error (%) | | 0.71 / 0.70 | 2.28 / 2.32 | 0.48 / 0.48 | 0.96 / 0.95 | -0.88 / -0.94 |
| sfdr3 (dBc) | at least 60 | 74.5 / 76.6 | 67.1 / 67.9 | 71.6 / 72.7 | 72.9 / 75.0 | 72.1 / 72.5 |
| model sfdr3 error (dB) | at most 3 at tt | 2.09 | 0.89 | 1.05 | 2.14 | 0.42 |
| sfdr floor (dBc) | at most -80 | -111.6 | -103.8 | -109.0 | -108.4 | -107.8 |
| feedthrough (dB) | at most -75 | -113.9 / -115.1 | -115.3 / -116.7 | -113.4 / -114.7 | -114.3 / -115.4 | -112.4 / -113.5 |
| settling (%) | at most 0.05 | 0.0020 | 0.0018 | 0.0025 | 0.0023 | 0.0033 |
| powerdown (nA) | at most 500 | 61.5 | 53.6 | 58.0 | 66.5 | 146.1 |
| wakeup (us) | at most 16 | 13.55 | 13.55 | 13.55 | 13.55 | 13.55 |
| wakeup_ready_valid (%) | at most 0.05 | 0.016 | 0.014 | 0.020 | 0.010 | 0.019 |
| stability (deg) | at least 60 | 78.7 | 74.4 | 74.7 | 83.7 | 78.3 |
| noise (uV, stretch) | at most 150 | 490 / 508 | 432 / 444 | 504 / 547 | 438 / 450 | 532 / 566 |
| input_vds_min_v (V) | | 0.292 | 0.219 | 0.214 | 0.371 | 0.362 |

The drawn core alone, from ``signoff run signoff/core.toml`` (SIGNOFF PASS, DRC and LVS clean, area 23,549 um2), gives core_sfdr3 of 75.5 dBc at tt, 68.3 dBc at ss_cold, 71.9 dBc at ss_hot, 73.6 dBc at ff_cold and 71.3 dBc at ff_hot on the hold nodes, against a limit of 60 dBc. ``make converge`` ran the sfdr bench on the extracted core with the tolerances ten times tighter (reltol 1e-6) and moved SFDR3 by 0.34 dB at most (doc/failures.rst).

The power-down figure is taken with the clock running. Run alone at tt, the routed sequencer draws 60.9 nA of the 61.5 nA while its flip-flops are held in reset, and only 0.4 nA between clock edges, so nearly all of it is switching in its clock buffers (three clkbuf_8 cells from the flow's clock tree) and flip-flop clock inputs, and stopping the clock in power-down removes it.

The model is 0.4 dB to 2.1 dB optimistic on SFDR3 at every corner. At tt its in-phase third-order terms (preamp -89.8 dBc, pedestal -80.0 dBc) add to about -77.6 dBc against the transistors' -74.5 dBc, and its two quadrature terms (switch resistance and a level-dependent sampling instant) nearly cancel, so an in-phase term of about -85 dBc is missing from it. The aim of 1 dB at every corner is met at ss_cold and ff_hot only. Its settling figure comes from a single-pole buffer and is an order of magnitude below the transistors'. Its gain error, feedthrough and noise follow the transistor benches within 0.1 % of gain, 1.4 dB and 9 %.

Mismatch is drawn at tt with fixed seeds (signoff's own): 10 samples for sfdr and feedthrough, 30 for offset. SFDR3 ranges from 70.5 dBc to 87.2 dBc over the ten samples. The offset before any trim is -0.1 mV mean with a 3-sigma of 37.2 mV, against 10 mV in the project's stretch row. The bleeds give 20.6 mV of it and the buffers 17.5 mV, and the first attempt at it (longer bleeds) is in doc/failures.rst.

The noise figure is an estimate from .noise in track (hold nodes) and in hold (outputs), integrated from 1 kHz, with kT/C, because ngspice has no periodic noise analysis. On the schematic the feedthrough lies below the resolution of the simulation. On the extracted core it is set by the 7.6 fF of wiring between each hold node and its preamp output.

At the crossings of the supply, temperature, process and passive ranges that the locked corners leave out (doc/crossed.rst), every block meets every row, but the whole macro's SFDR3 at sf, 1.7 V, -40 C with low resistors and capacitors is 60.00 dBc (extracted), on the limit. That case stands in signoff/pending with its cause and a proposed mend.

## Design

The preamp is a unity-gain pair of transconductors, each an nfet_01v8_lvt pair (40 um by 1 um) with a res_high_po degeneration resistor between split tails. The tails are eleven 8 um by 8 um fingers each, mirrored from one finger of the same size, so their output resistance stays far above the degeneration down to the bottom of the input range. Transconductor A feeds the loads through cascodes whose gates sit at vdd and is never switched. Transconductor B feeds them through a quad of current switches, straight in track (the two add) and crossed in hold (B cancels A). The clock driver opens the transmission gates 3.7 ns to 8.7 ns before it mutes the preamp, at both edges. Each bleed has a fixed part, mirrored from one tail finger, and a part that a slow cm loop trims so that the preamp output sits at 0.79 vdd. Both parts are drawn in common centroid. The loop closes at the core's pins (sense to trim), so that the stability bench can break it on the drawn core. The input pairs sit in isolated p-wells tied to their sources. Each sampling pfet and its dummy sit in an n-well of their own, which two small pfets tie to the preamp output in track and to vdd in hold, so the pfet has no body effect where it conducts and keeps under 1 kOhm over the hold window at every corner (doc/window_switch.rst). The hold buffers' input pairs (40 um by 2 um) and folding sources (8 um by 4 um) are sized for matching. Each block is one hand-written SPICE file in spice/. The sizes come from the tables in risetrack/sizing.

The core (preamp, switches and hold capacitors) is drawn by layout/core.py in gdstk. It is 149.3 um by 209.3 um (31,242 um2) and is DRC and LVS clean as signoff runs them. Every extracted figure above is simulated with the core's extracted netlist (capacitance only, coupling kept).

![Drawn core, from layout/plot.py](doc/core_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp, inn | in | analog input, 0.8 Vpp differential about 1.0 V |
| outp, outn | out | held output, common mode about 0.79 vdd, 1 pF per side |
| clk | in | sample clock, high = track (1 us), low = hold (3 us) |
| ibias | in | 1 uA reference current, sourced into the pin, blocked in power-down |
| enable | in | high = operate, low = power-down, asynchronous to clk |
| reset_n | in | low = power-down and sequencer reset, asynchronous to clk |
| ready | out | high once the held outputs are valid |

## Sequencer

rtl/sequencer.sv is the wake-up sequencer. bias_en follows enable and reset_n at once, so the bias starts before any clock edge. The clamp falls at the track edge where its two-flop synchroniser passes enable, and ready rises at the second hold edge after that, once the held outputs have settled. enable or reset_n low forces power-down at once. ``make sequencer`` runs it through the stock OpenROAD flow on sky130hd (flow/), constrained to the 250 kS/s clock with budgets on its ports, and flow/spice.py writes the routed netlist as a subcircuit of the kit's standard cells. That netlist is the sequencer inside the macro (spice/risetrack.spice), so the benches of the whole macro drive its own pins. No bench uses the RTL through d_cosim any more.

Its testbench (rtl/sequencer_tb.sv) checks the RTL against a reference model after every event, and fails on any unknown output from reset onward. It covers wake-up at both sides of a track edge, enable glitches shorter than a period, enable dropped and reset_n pulsed at each step of a wake-up and while awake, and the clock stopped in track and in hold.

## Benches

function, power, powerdown and wakeup drive the whole macro through its pins, from power-down at the operating point, so ready rises 13 us into each run and their stimuli start 12 us later than before the sequencer was inside. The sequencer's standard cells doubled ngspice's time per microsecond of the function bench (measured at tt with a 14-cell netlist of it from Yosys, before the routed one), so sfdr, settling, feedthrough, offset, noise, stability and the short mute bench drive the analog level (subcircuit analog) with bias_en high and clamp low, as the sequencer holds them once ready. An operating point cannot set the sequencer's flip-flops, so the small-signal benches could not use the whole macro in any case. The model bench runs the text of benches/sfdr.sp and benches/undersampled.sp for its transistor records. undersampled is the sfdr record with the tone at 29/32 of fs (226.5625 kHz), which folds to bin 3 with its third harmonic in bin 9. switch sweeps the schematic sampler's on-resistance over the hold window, and headroom solves the schematic preamp's operating point at the ends of the input common-mode window; both read children of the drawn core, so they judge its schematic.

## Commands

| command | what it does |
|---|---|
| `make` | draws the core, routes the sequencer, runs its testbench and every bench of the whole macro at tt, printing their figures (`make -j` runs the benches side by side) |
| `make test` | the test command: pytest on the measurement and model code, then `signoff run` of signoff/risetrack.toml and signoff/core.toml, then prints signoff/pending |
| `make layout` | writes build/gds/core.gds from layout/core.py |
| `make sequencer` | runs the stock OpenROAD flow on rtl/sequencer.sv in build/flow and writes its routed netlist as standard-cell spice, build/spice/sequencer.spice |
| `make sequencer-tb` | runs the sequencer's self-checking testbench in Icarus |
| `make model` | runs the model bench at every corner and draws the model's SFDR3 curves into doc/ (needs matplotlib) |
| `make converge` | runs the sfdr bench at every corner with the tolerances ten times tighter than the configuration's |
| `make crossed` | runs each block's shortest bench (`make crossed-blocks`) and the sfdr and undersampled records (`make crossed-sfdr`) at the crossed corners of corners/crossed.toml, outside CI |
| `make window` | runs the sfdr and undersampled records at input CM 0.9 V and 1.1 V and at a reference of 0.9 uA and 1.1 uA, at every corner, outside CI |
| `make window-mismatch` | runs both records under 10 mismatch samples at ss_cold and at sf_cold_low_rc (corners/mismatch.toml), outside CI |
| `make offset-breakdown` | splits the offset at tt by device group on the schematic core, each device shifted alone by its kit sigma (doc/offset.rst) |
| `make sizing` | sweeps the gm/ID, delay and switch tables and the preamp transfer in ngspice again |

`python3 -m risetrack.datasheet` writes the tables and figures of doc/datasheet.rst from the sign-off runs in build/signoff and the flow run in build/flow (it needs matplotlib). `$PYTHON_EXE layout/plot.py` draws doc/core_layout.png from the GDS.

## Required tools

`signoff` is required. It is the project's sign-off: it runs every bench at every corner against the locked limits in signoff/risetrack.limits.toml and signoff/core.limits.toml, and for the core also DRC (KLayout and Magic), LVS (Magic and netgen) and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

The benches also need ngspice 45, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen and KLayout, and Python 3.11 with numpy, pytest and gdstk (requirements.txt). The layout picture needs the klayout Python module, and the plots matplotlib. The SKY130 kit, with its sky130_fd_sc_hd standard cells, is read from `$PDK_ROOT/sky130A`.

## Layout of the repository

| path | content |
|---|---|
| spice/ | one block a file: transconductor, preamp, sampler, core, buffer, clock_driver, bias, and risetrack (the analog level and the top level) |
| rtl/ | sequencer.sv, its testbench and the testbench's runner |
| flow/ | the sequencer's flow configuration, constraints, timing script and the converter to spice |
| benches/ | ngspice decks, one a figure, and the shared harness |
| layout/ | core.py, the gdstk script of the core, and plot.py for its picture |
| risetrack/ | measurement code run as each bench's post script, the model and its bench, the datasheet generator, and the sizing sweeps |
| signoff/ | configurations of the macro and of the core, copies of the locked limits, pending list |
| corners/ | configurations of the crossed corners, outside CI |
| tests/ | pytest tests, their cases (tests/cases, each folder with the script that writes it) and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design failure notes, crossed corners, operating window, switch, headroom and offset notes, core layout notes and the pictures |
