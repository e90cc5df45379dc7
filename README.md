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

``signoff run signoff/risetrack.toml`` ends SIGNOFF OPEN: every locked row is met, the second Nyquist zone included, and the four planted faults are caught, but three of the project's own rows for the operating window stand in signoff/pending (SFDR3 at input CM 0.9 V and 1.1 V, and the input devices' headroom). ``signoff run signoff/core.toml`` ends SIGNOFF PASS. The stretch rows are printed and gate nothing. Every figure below is from the clean-clone run of .ci/run described under CI time, with the drawn core simulated from its extracted netlist (capacitance only, coupling kept) and the buffers, clock driver, bias and routed sequencer from their netlists with estimated wire loads, at reltol 1e-5, vntol 1e-9 and abstol 1e-15. signoff's own table labels these runs "schematic", because the other blocks are not drawn. The model column comes from ``make model``, the behavioural model fitted at each corner to block runs of the same extracted core. The whole macro was not run again with the core as a schematic, so there is no schematic column this time; the studies behind the changes ran parts of it on the schematic (doc/window_switch.rst, doc/window_headroom.rst, doc/offset.rst).

| row: figure | limit | model, tt / worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|
| function: sample_error_pct | 2 % at tt, 5 % at every corner | | 0.72 % | 1.62 % (ff_hot) | met |
| sfdr: sfdr3_dbc | at least 60 dBc | 77.0 / 71.5 dBc (ff_hot) | 75.7 dBc | 71.2 dBc (ff_hot) | met |
| undersampled: sfdr3_dbc, 29/32 of fs | at least 60 dBc | 73.7 / 68.2 dBc (ss_hot) | 74.8 dBc | 70.0 dBc (ff_hot) | met |
| sfdr and undersampled: floor_dbc (own rows) | at most -80 dBc | | -100.8 dBc, -99.3 dBc | -99.7 dBc, -96.2 dBc | met |
| sfdr, 10 mismatch samples at tt (own row) | at least 60 dBc | | | 64.5 dBc | met |
| sfdr at input CM 0.9 V, ss_cold (own row) | at least 60 dBc | | | 53.8 dBc | unmet, pending |
| sfdr at input CM 1.1 V, ss_hot (own row) | at least 60 dBc | | | 57.3 dBc | unmet, pending |
| switch: ron_max_ohm (own row, schematic sampler) | at most 1500 Ohm | | 295 Ohm | 740 Ohm (ss_cold) | met |
| headroom: tail_margin_v (own row, schematic preamp) | at least 50 mV | | 144 mV | 98.6 mV (ss_cold) | met |
| headroom: input_margin_v (own row, schematic preamp) | at least 50 mV | | 130 mV | 40.8 mV (ss_hot) | unmet, pending |
| model: sfdr3_error_db | at most 3 dB at tt | 1.32 dB at tt | | | met |
| feedthrough: feedthrough_db | at most -75 dB | -129.1 / -127.9 dB (ss_cold) | -128.7 dB | -127.8 dB (ss_cold) | met |
| feedthrough, 10 mismatch samples at tt | at most -75 dB (stretch -85 dB) | | | -100.1 dB | met |
| settling: error_pct | at most 0.05 % | 0.0081 % / 0.0116 % (ff_hot) | 0.0019 % | 0.0037 % (ff_hot) | met |
| power: power_uw | at most 220 uW at tt | | 158.4 uW | | met |
| powerdown: current_na, clock running | at most 500 nA | | 61.7 nA | 146.4 nA (ff_hot) | met |
| wakeup: wakeup_us | at most 16 us | | 13.55 us | 13.55 us | met |
| wakeup: ready_early_error_pct (own row) | at most 0.05 % | | 0.018 % | 0.024 % (ss_cold) | met |
| stability: phase_margin_deg | at least 60 deg | | 75.8 deg | 70.1 deg (ss_cold) | met |
| mute: mute_lag_hold_ns, mute_lag_track_ns (own rows) | 3 ns to 10 ns | | 5.37 ns, 6.14 ns | 3.72 ns (ff_cold) to 8.82 ns (ss_hot) | met |
| sequencer: failures | 0 | | 0 (RTL in Icarus) | | met |
| flow: slack_slow_ns, slack_fast_ns, violations | at least 0 ns, at least 0 ns, 0 | | 0.663 ns, 0.166 ns, 0 (routed, 5 % derate) | | met |
| offset: offset_mv, 30 samples at tt (own stretch row) | 3-sigma at most 10 mV | | | mean -0.18 mV, 3-sigma 9.23 mV | met, stretch |
| noise: input_noise_uvrms (estimate) | at most 150 uV (stretch) | 495 / 555 uV (ff_hot) | 465 uV | 506 uV (ff_hot) | unmet, stretch |

Per corner, extracted (tt 1.8 V 27 C; ss 1.7 V with high R and C; ff 1.9 V with low R and C), with the model's figure after the slash where it has one:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function (%) | at most 5 | 0.72 | 0.33 | 0.80 | 0.63 | 1.62 |
| held gain error (%) | | -1.35 / -1.36 | 0.58 / 0.62 | -1.49 / -1.50 | -1.14 / -1.16 | -3.12 / -3.19 |
| sfdr3 (dBc) | at least 60 | 75.7 / 77.0 | 78.5 / 82.2 | 72.2 / 71.8 | 73.4 / 75.2 | 71.2 / 71.5 |
| undersampled sfdr3 (dBc) | at least 60 | 74.8 / 73.7 | 78.1 / 75.8 | 70.1 / 68.2 | 73.1 / 73.6 | 70.0 / 69.4 |
| model sfdr3 error, both zones (dB) | at most 3 at tt | 1.32, 1.16 | 3.65, 2.32 | 0.31, 1.92 | 1.82, 0.51 | 0.30, 0.64 |
| sfdr floor (dBc) | at most -80 | -100.8 | -100.0 | -99.7 | -102.7 | -102.5 |
| switch on-resistance (Ohm) | at most 1500 | 295 | 740 | 359 | 239 | 200 |
| tail headroom, input headroom (mV) | at least 50 | 144, 130 | 98.6, 71.4 | 139, 40.8 | 143, 224 | 183, 188 |
| feedthrough (dB) | at most -75 | -128.7 / -129.1 | -127.8 / -127.9 | -128.7 / -128.9 | -129.0 / -129.8 | -130.2 / -131.2 |
| settling (%) | at most 0.05 | 0.0019 | 0.0018 | 0.0024 | 0.0021 | 0.0037 |
| powerdown (nA) | at most 500 | 61.7 | 53.7 | 58.2 | 66.5 | 146.4 |
| wakeup (us) | at most 16 | 13.55 | 13.55 | 13.55 | 13.55 | 13.55 |
| wakeup_ready_valid (%) | at most 0.05 | 0.018 | 0.024 | 0.023 | 0.012 | 0.019 |
| stability (deg) | at least 60 | 75.8 | 70.1 | 73.7 | 79.5 | 72.4 |
| noise (uV, stretch) | at most 150 | 465 / 495 | 409 / 430 | 475 / 531 | 415 / 438 | 506 / 555 |

The drawn core alone, from ``signoff run signoff/core.toml`` (SIGNOFF PASS, DRC and LVS clean, 60 devices, area 31,242 um2), gives core_sfdr3 of 75.7 dBc at tt, 78.3 dBc at ss_cold, 72.4 dBc at ss_hot, 73.4 dBc at ff_cold and 71.2 dBc at ff_hot on the hold nodes, against a limit of 60 dBc. core_sfdr now takes its clocks from the clock driver and its bias from the bias block, and the macro carries 50 fF on each clock line and 20 fF on each hold node until they are drawn (DR20).

The operating window is not closed. At the edges of the input common mode SFDR3 falls to 53.8 dBc (ss_cold, 0.9 V) and 57.3 dBc (ss_hot, 1.1 V), and lower in the second zone. Three attempts at the preamp's headroom are recorded in doc/window_headroom.rst. The third meets 60 dBc in both zones at both edges on the schematic (61.0 dBc at worst) and is the candidate for the next redraw of the core. The window's records (``make window``, ``make crossed``) are in doc/window.rst. At the crossed corners of least margin both zones read at least 63.2 dBc (sf_cold_low_rc), where the previous design read 60.00 dBc, because the sampling pfets now sit in n-wells of their own, switched to the preamp output in track and to vdd in hold (doc/window_switch.rst). The held gain now spreads from -3.12 % (ff_hot) to +0.58 % (ss_cold), about 2 % lower than before the split bleed, against the window's budget of +-1 %, which is listed in signoff/pending.

The offset's stretch row is met: 3-sigma 9.23 mV about a mean of -0.18 mV over 30 samples at tt with the core extracted, against 37.2 mV before. The hold buffers were sized for matching and each bleed was split into a fixed part mirrored from a tail finger and a part trimmed by the cm loop, both drawn in common centroid (doc/offset.rst, doc/failures.rst). The new references add about 8 uW, so power is 158.4 uW at tt.

The model reads within 1.32 dB of the transistors at tt on the sfdr record and within 1.16 dB on the undersampled record, against an aim of 1 dB, and up to 3.65 dB (ss_cold) elsewhere, where it is optimistic. Its settling figure comes from a single-pole buffer and reads higher than the transistors' at tt and ff_hot.

The noise figure is an estimate from .noise in track (hold nodes) and in hold (outputs), integrated from 1 kHz, with kT/C, because ngspice has no periodic noise analysis. On the extracted core the feedthrough lies 50 dB under its limit.

The power-down figure is taken with the clock running. Run alone at tt, the routed sequencer draws 60.9 nA of the 61.7 nA while its flip-flops are held in reset, and only 0.4 nA between clock edges (measured before this change), so nearly all of it is switching in its clock buffers and flip-flop clock inputs.

### CI time

The clean clone (``git clone``, ../shared beside it, an empty HOME, ``CI=true bash .ci/run``) on 8 cores took 61.9 minutes (3712 s, exit 0) for the whole of .ci/run, on the tree of commit 28ac26a, whose later commits change only documents, the pending list, the model's curves and the datasheet. Of that, signoff/risetrack.toml took 2799 s for its rows and 394 s for its faults, and signoff/core.toml 348 s for its row after DRC, LVS and extraction. This is over the aim of 30 minutes. The rows ran about 385 CPU-minutes, read from the run folders under build/signoff/risetrack/spec (each run's first and last file, one thread each, the model bench three):

| bench | runs | CPU minutes |
|---|---|---|
| sfdr (5 corners, 10 mismatch samples, 2 window rows) | 17 | 135.0 |
| wakeup | 5 | 52.7 |
| undersampled (new) | 5 | 41.9 |
| function | 5 | 39.1 |
| offset (30 samples) | 30 | 25.0 |
| feedthrough (5 corners, 10 samples) | 15 | 23.8 |
| settling, powerdown, power | 11 | 35.5 |
| model (two records and block runs, at tt) | 1 | about 25 |
| flow, mute, noise, stability, headroom (new), switch (new), sequencer | 27 | 7.1 |

A 136 us record took about 8 CPU-minutes in this run, against about 3.5 in the previous sign-off. Since then the extracted core has grown to 60 devices and 2,331 fF of wiring (from 1,342 fF) and the clock and hold nets carry new loads. Which of these costs the time was not measured. The undersampled record and the two window rows add seven such records. The record time is the main cost to win back.

## Design

The preamp is a unity-gain pair of transconductors, each an nfet_01v8_lvt pair (40 um by 1 um) with a res_high_po degeneration resistor between split tails. The tails are eleven 8 um by 8 um fingers each, mirrored from one finger of the same size, so their output resistance stays far above the degeneration down to the bottom of the input range. Every device whose gate sits on the tail master's vbt (the tails, the master, the wake-up diode, the cm loop's tail, the fixed bleed's reference and the trim mirror's sink) is a whole number of fingers of one tail unit, defined once in spice/tail_unit.spice, which the layout script reads as well. Transconductor A feeds the loads through cascodes whose gates sit at vdd and is never switched. Transconductor B feeds them through a quad of current switches, straight in track (the two add) and crossed in hold (B cancels A). The clock driver opens the transmission gates 3.7 ns to 8.7 ns before it mutes the preamp, at both edges. Each bleed has a fixed part, mirrored from one tail finger, and a part that a slow cm loop trims so that the preamp output sits at 0.79 vdd. Both parts are drawn in common centroid. The loop closes at the core's pins (sense to trim), so that the stability bench can break it on the drawn core. The input pairs sit in isolated p-wells tied to their sources. Each sampling pfet and its dummy sit in an n-well of their own, which two small pfets tie to the preamp output in track and to vdd in hold, so the pfet has no body effect where it conducts and keeps its on-resistance at about 1 kOhm at worst over the hold window at every locked and crossed corner (doc/window_switch.rst). The hold buffers' input pairs (40 um by 2 um) and folding sources (8 um by 4 um) are sized for matching. Each block is one hand-written SPICE file in spice/. The sizes come from the tables in risetrack/sizing.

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

function, power, powerdown and wakeup drive the whole macro through its pins, from power-down at the operating point, so ready rises 13 us into each run and their stimuli start 12 us later than before the sequencer was inside. The sequencer's standard cells doubled ngspice's time per microsecond of the function bench (measured at tt with a 14-cell netlist of it from Yosys, before the routed one), so sfdr, settling, feedthrough, offset, noise, stability and the short mute bench drive the analog level (subcircuit analog) with bias_en high and clamp low, as the sequencer holds them once ready. An operating point cannot set the sequencer's flip-flops, so the small-signal benches could not use the whole macro in any case. The model bench runs the text of benches/sfdr.sp and benches/undersampled.sp for its transistor records. undersampled is the sfdr record with the tone at 29/32 of fs (226.5625 kHz), which folds to bin 3 with its third harmonic in bin 9. switch solves the schematic preamp for the held common mode and gain of its corner and sweeps the schematic sampler's on-resistance over the hold window about them (the swing at the held gain, half the 3-sigma offset and 20 mV on each side), and headroom solves the schematic preamp's operating point at the ends of the input common-mode window, taking the least margin over references of 0.9 uA to 1.1 uA. Both read children of the drawn core, so they judge its schematic.

Every transient bench gives tran a maximum time step, because ngspice's default is the print step. The sfdr, core_sfdr, function, feedthrough, offset and powerdown benches and the model's pedestal run step at most 100 ns, the undersampled record 50 ns, mute, power and wakeup 50 ns, and settling 20 ns. The transient benches select the KLU solver in their control section, which cut their time by a fifth to a third with the same figures. The small-signal benches keep ngspice's sparse solver, because KLU breaks .noise.

## Commands

| command | what it does |
|---|---|
| `make` | draws the core, routes the sequencer, runs its testbench and every bench of the whole macro at tt, printing their figures (`make -j` runs the benches side by side) |
| `make test` | the test command: pytest on the measurement and model code, then `signoff run` of signoff/risetrack.toml and signoff/core.toml side by side, each printed whole when it ends, then prints signoff/pending |
| `make layout` | writes build/gds/core.gds from layout/core.py |
| `make sequencer` | runs the stock OpenROAD flow on rtl/sequencer.sv in build/flow and writes its routed netlist as standard-cell spice, build/spice/sequencer.spice |
| `make sequencer-tb` | runs the sequencer's self-checking testbench in Icarus |
| `make model` | runs the model bench at every corner and draws the model's SFDR3 curves into doc/ (needs matplotlib) |
| `make converge` | runs the sfdr bench at every corner with the tolerances ten times tighter than the configuration's |
| `make crossed` | runs each block's shortest bench (`make crossed-blocks`) and the sfdr and undersampled records (`make crossed-sfdr`) at the crossed corners of corners/crossed.toml, outside CI |
| `make window` | runs the sfdr and undersampled records at input CM 0.9 V and 1.1 V and at a reference of 0.9 uA and 1.1 uA, at every corner, and at input CM 0.9 V and 1.1 V at the crossed corners sf_cold_low_rc, sf_cold_1v7, sf_hot_1v7 and ff_hot_1v7, outside CI |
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
