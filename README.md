# risetrack

risetrack is a differential track-and-hold hard macro for the 10-bit SAR ADC of a low-power SKY130 microcontroller. It samples at 250 kS/s with a 0.8 Vpp differential input about a 1.0 V common mode, and it drives the SAR DAC (1 pF per side) through unity-gain buffers. Its preamplifier is muted in hold, so the open sampling switch sees a quiet node and the held sample does not follow the input. A wake-up sequencer inside the macro brings it up from power-down on one enable pin and raises ready once the differential held output is valid. The reference manual is [doc/datasheet.rst](doc/datasheet.rst).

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

On the clean-clone run described under CI time (commit 1d260ae), ``signoff run signoff/risetrack.toml`` ends SIGNOFF PASS with 29 of 29 rows met and the five planted faults caught, and ``signoff run signoff/core.toml`` ends SIGNOFF PASS (DRC and LVS clean, 36,363 um2). Only SIGNOFF PASS is signed off. The stretch rows are printed and gate nothing. What is unmet or not built yet stands in signoff/pending, which ``make test`` prints: the noise and held-gain budgets, the offset's stretch row on the present mismatch draws, the window's records and aim, one crossed corner at the top of the input common mode, the rows of the three blocks not yet drawn, and the CI time budget.

Every figure of every row is in the datasheet, [doc/datasheet.rst](doc/datasheet.rst), as a results grid (Electrical characteristics): the limit, then the schematic figures of ``make schematic`` and the extracted figures of the sign-off run, at tt and as minimum and maximum over the five corners, and for the mismatch rows the samples with their mean and 3-sigma. Its accuracy table gives the offset, the held gain error and the noise in volts and in LSB of a 10-bit conversion, with the SNR and ENOB that the noise leaves, and its wake-up table gives each wake-up's events. ``make datasheet`` writes all of them from those runs, so they are not repeated here. In the extracted runs the core is simulated from its extracted netlist (capacitance only, coupling kept) and the buffers, clock driver, bias and routed sequencer from their netlists with estimated wire loads, at reltol 1e-5, vntol 1e-9 and abstol 1e-15. signoff's own table labels them "schematic", because the other blocks are not drawn.

The converter's accuracy and its power-down are judged where their margin lies:

- Powered down from operation, each hold buffer pulls its output to vss. The row powerdown_outputs holds the higher of outp and outn at or below vdd from the enable fall to the next wake, over the wakeup bench's 10 us of power-down between its two wakes. Its least margin, 142 mV at ss_cold, lies within a millivolt of the held output at the enable fall. The powerdown bench runs with ngspice's sparse solver, because with KLU the floating nodes of the powered-down macro stalled it at ff_cold (doc/failures.rst).
- The offset's stretch row reads -10.92 mV to 11.16 mV (mean +- 3-sigma of 30 fixed-seed samples at tt, core extracted) against +-10 mV. Every device added to the netlist moves the later mismatch draws of the same seeds: with the buffers' new pull-down disconnected, the same draws give the same figure to 0.01 uV, and the draws before the three power-down devices of each buffer gave -9.06 mV to 9.33 mV. The device breakdown gives 9.86 mV (doc/offset.rst). The row stands in signoff/pending.
- Late-step settling has an own row: a full-scale differential step 100 ns before the hold edge, so the preamp has not finished tracking and the buffer outputs still move by about 0.27 V in hold (ss_hot), with the error at hold edge + 600 ns in % of the 0.8 V full scale. Every corner meets its 0.05 % with a margin of about forty times, and at tolerances ten times tighter (``signoff sim build/converge/risetrack.toml late_step``, the configuration that ``make converge`` writes) tt and ff_hot read 0.00074 % and 0.00120 %, as in the sign-off run. The planted fault bypassed_null, the Miller capacitor of the hold buffer joined to the first stage's output, reads 0.080 % at ss_hot and is caught.
- wakeup_ready_valid compares each held output from ready onward with the steady held value of the same input, taken at least 16 us after ready in the same bench, whose first enable pulse is now 42 us long. Against it the landed bias read 0.039 % at tt. The tail master's dip at the clamp release came from the boost fingers drawing charge from vbt as their foot opened. They now sit behind their own switch, which opens with no current flowing, so the release moves vbt by -0.09 mV at tt (doc/wake_dip.rst). The worst output after ready is now 0.025 % (ss_cold), and wake-up is 12.95 us at every corner, because the differential held output is valid before ready rises.
- The noise bench holds the hold nodes at their track operating point for its hold-mode analysis, and groups the drawn core's extracted devices by their nets. The old bench read 47 uV low at ss_hot. doc/noise.rst gives the analysis: the preamp's tails alone put 370 uV on the hold capacitors at tt with the kit's noise model, above the 350 uV aim, and 150 uV would take about ten times the preamp and buffer current. Ten attempts within the power budget are in doc/failures.rst. A halved nulling resistor gained 14 uV with power and SFDR3 unchanged but took the buffer's phase margin under 60 deg at ff_hot, and none was kept.
- The routed sequencer's netlist comes from OpenROAD's write_cdl, and a small, generated buffer-step case replaces the 792 kB waveform among the model's test cases.

The bottom edge of the input common mode (sfdr3_cm_low, ss_cold at 0.9 V) meets its 60 dBc limit by 0.3 dB. It read 60.27 dBc at tolerances ten times tighter on an earlier tree with the same core, preamp and buffers in operation. The window's records outside CI (``make window``, ``make window-mismatch``) are in doc/window.rst. Of them only the undersampled record at sf_hot_1v7 with CM 1.1 V (window_crossed_cm_high) was run again on this tree, 58.536 dBc against 58.537 dBc with the buffer before its pull-down. The held gain spreads from -4.76 % (ff_hot) to +1.08 % (ss_cold) against the window's budget of +-1 %, which is listed in signoff/pending.

The power-down figure is taken with the clock running. Run alone at tt in an earlier step, the routed sequencer drew 60.9 nA of the macro's 61.7 nA then while its flip-flops were held in reset, and only 0.4 nA between clock edges, so nearly all of it is switching in its clock buffers and flip-flop clock inputs.

### CI time

The clean clone (``git clone``, ../shared beside it without write bits, an empty HOME, ``CI=true bash .ci/run``, nothing else running) on 8 cores took 24.4 minutes (1467 s, exit 0) for the whole of .ci/run on commit 1d260ae, and 172 CPU-minutes (user and system time of .ci/run and everything it started). That is under the budget of about 180 CPU-minutes that keeps CI inside its 120 minutes on 2 cores. A second clean clone, of commit ba5fc0a, whose wakeup bench only finds its power-down window on the enable edges, took 28.1 minutes (1689 s, exit 0) and 201 CPU-minutes, over the budget, and the last step's four clean clones of nearly one tree took 180 to 198 CPU-minutes. Runs on this machine differ by up to about 15 %, so the budget is not met with margin and stays in signoff/pending. ``make test`` runs pytest, the core's sign-off (119 s for its rows) and the sequencer's flow side by side, then the macro's sign-off. The macro's rows took 1168 s and its faults 166 s.

The rows ran 162.5 minutes of single-thread runs on commit 1d260ae, read from the run folders under build/signoff/risetrack/spec and build/signoff/core/spec (each run's first and last file). Eight runs shared the 8 cores for most of the time, and each run then takes about twice its time on an idle machine. The row new in this step, powerdown_outputs, is measured in the wakeup deck and adds no run. The powerdown bench runs with the sparse solver, 6.4 minutes for its five corners.

| bench | runs | minutes |
|---|---|---|
| sfdr (5 corners, 10 mismatch samples, 2 window rows) | 17 | 53.9 |
| wakeup | 5 | 28.6 |
| undersampled | 5 | 18.3 |
| function | 5 | 13.1 |
| offset (30 samples) | 30 | 11.9 |
| core_sfdr (signoff/core.toml) | 5 | 8.6 |
| model (two records and block runs, at tt) | 1 | 6.5 |
| powerdown, settling, power | 11 | 12.1 |
| late_step | 5 | 1.5 |
| feedthrough (5 corners, 10 samples) | 15 | 2.0 |
| flow, noise, mute, stability, switch, headroom, sequencer | 27 | 5.9 |

Most of the time of a record now goes to the clock edges: at tt the sfdr record takes about 400 of its 512 time points a period within 50 ns of the track edge and 20 ns of the hold edge, so a longer maximum step than 100 ns gains little. The function, wakeup, power and powerdown benches carry the routed sequencer's standard cells and cost about four times as much per time point as the sfdr record.

#### Maximum time step

Every transient bench gives tran a maximum step (``tran TSTEP TSTOP 0 TMAX``), and the transient benches select the KLU solver. The table compares each bench at its print step with its maximum step, at tt and at the corner where it binds, with the sparse solver and the core extracted, on the netlists before the tail unit, at the print step on commit 6f39842 and at the maximum step on commits 602d872 to 533ca71, from ``signoff sim signoff/risetrack.toml BENCH --corner C --samples 0 -j 1`` (``--at cm=1.0`` for sfdr and undersampled, ``--samples 30`` for offset, signoff/core.toml for core_sfdr). The CPU time is the user and system time of that command, including about 7 s of extraction and netlisting, with about eight such runs sharing the 8 cores. Every figure moved by less than a tenth of its margin to the limit.

| bench | corner | figure (limit) | print step | maximum step | moved | tenth of margin | CPU s, print step | CPU s, maximum step |
|---|---|---|---|---|---|---|---|---|
| sfdr, 100 ns | tt | sfdr3_dbc (at least 60) | 75.712 | 75.756 | 0.044 | 1.57 | 462 | 277 |
| | tt | floor_dbc (at most -80) | -100.79 | -101.16 | 0.37 | 2.08 | | |
| | ff_hot | sfdr3_dbc | 71.220 | 71.210 | 0.010 | 1.12 | 398 | 238 |
| undersampled, 50 ns | tt | sfdr3_dbc (at least 60) | 74.838 | 74.829 | 0.009 | 1.48 | 399 | 237 |
| | tt | floor_dbc (at most -80) | -99.33 | -99.57 | 0.23 | 1.93 | | |
| | ff_hot | sfdr3_dbc | 70.044 | 70.018 | 0.026 | 1.00 | 410 | 225 |
| core_sfdr, 100 ns | tt | sfdr3_dbc (at least 60) | 75.686 | 75.683 | 0.003 | 1.57 | 287 | 143 |
| | ff_hot | sfdr3_dbc | 71.219 | 71.184 | 0.035 | 1.12 | 250 | 140 |
| function, 100 ns | tt | sample_error_pct (at most 2) | 0.72351 | 0.72331 | 0.0002 | 0.128 | 390 | 238 |
| | ff_hot | sample_error_pct (at most 5) | 1.6234 | 1.6236 | 0.0002 | 0.338 | 352 | 233 |
| feedthrough, 100 ns | tt | feedthrough_db (at most -75) | -128.69 | -128.69 | 0.00 | 5.37 | 88 | 17 |
| | ss_cold | feedthrough_db | -127.80 | -127.79 | 0.01 | 5.28 | 79 | 18 |
| settling, 20 ns | tt | error_pct (at most 0.05) | 0.0019161 | 0.0019161 | 0 | 0.0048 | 134 | 70 |
| | ff_hot | error_pct | 0.0037004 | 0.0037092 | 0.0000088 | 0.0046 | 147 | 63 |
| power, 50 ns | tt | power_uw (at most 220) | 158.45 | 158.45 | 0.00 | 6.2 | 474 | 167 |
| powerdown, 100 ns | tt | current_na (at most 500) | 61.66 | 61.50 | 0.16 | 43.8 | 117 | 71 |
| | ff_hot | current_na | 146.43 | 146.39 | 0.04 | 35.4 | 116 | 70 |
| wakeup, 50 ns | tt | wakeup_us (at most 16), ready_early_error_pct (at most 0.05) | 13.55, 0.017777 | 13.55, 0.017637 | 0, 0.00014 | 0.245, 0.0032 | 448 | 289 |
| | ss_cold | wakeup_us, ready_early_error_pct | 13.55, 0.023718 | 13.55, 0.023775 | 0, 0.000057 | 0.245, 0.0026 | 447 | 288 |
| mute, 50 ns | tt | mute_lag_hold_ns (3 to 10) | 5.367 | 5.368 | 0.001 | 0.237 | 24 | 28 |
| | ff_cold | mute_lag_hold_ns | 3.716 | 3.716 | 0 | 0.072 | 26 | 29 |
| offset, 100 ns | tt, 30 samples | offset_mv, 3-sigma (-10 to 10) | -9.41, 9.05 | -9.41, 9.05 | under 0.001 | 0.059 | 1405 | 692 |
| model, 100 ns | tt | sfdr3_error_db (at most 3) | 1.318 | 1.305 | 0.013 | 0.168 | 1299 | 756 |
| sfdr, 100 ns, 10 mismatch samples | tt | sfdr3_dbc, worst sample (at least 60) | 64.45 | 64.53 | 0.08 | 0.45 | | |
| feedthrough, 100 ns, 10 mismatch samples | tt | feedthrough_db, worst sample (at most -75) | -100.1 | -100.06 | 0.04 | 2.51 | | |

The mismatch rows at the print step are the previous sign-off's (the README of commit ab03b57, on the same netlists), and at the maximum step from ``signoff sim signoff/risetrack.toml sfdr feedthrough --corner tt --samples 10 --at cm=1.0`` on commit 533ca71.

The undersampled record first ran at 100 ns, where its floor at tt rose from -99.33 dBc to -96.78 dBc, more than a tenth of its margin, so it runs at 50 ns for 4 % more time (doc/failures.rst). Settling keeps a maximum step of 20 ns, ten times its print step, because its figure is read 600 ns after the hold edge. At 20 ns it moved by 0.0000088 % at ff_hot. The wakeup bench keeps 50 ns for the sequencer's edges, and mute, whose 9 us are mostly edges, gains nothing from its step. The model bench's pedestal run steps at 100 ns, and its transistor records are the sfdr and undersampled decks themselves.

The same decks run again with the KLU solver, from copies of their run folders with signoff's start-up file, gave the same figures to every printed digit (sfdr, function, wakeup, settling and feedthrough at tt, and the 30 offset samples) in 183 s, 189 s, 230 s, 46 s and 8 s of ngspice time at tt at a similar load, against 277 s, 238 s, 289 s, 70 s and 17 s for the runs above with the sparse solver. .noise breaks with KLU, so the noise bench and the model's block runs keep the sparse solver.

## Design

The preamp is a unity-gain pair of transconductors, each an nfet_01v8_lvt pair (50 um by 1 um) with a res_high_po degeneration resistor between split tails. The tails are eleven 16 um by 4 um fingers each, mirrored from one finger of the same size, so that they keep their margin at the bottom of the input range with the gate area of the first design's 8 um by 8 um fingers. Every device whose gate sits on the tail master's vbt (the tails, the master, the wake-up diode, the cm loop's tail, the fixed bleed's reference and the trim mirror's sink) is a whole number of fingers of one tail unit, defined once in spice/tail_unit.spice, which the layout script reads as well. Transconductor A feeds the loads through cascodes whose gates sit at vdd and is never switched. Transconductor B feeds them through a quad of current switches, straight in track (the two add) and crossed in hold (B cancels A). The cascodes and the quad are nfet_01v8_lvt of 6 um by 0.5 um, whose low VGS leaves the input devices their drain voltage at the top of the input range and whose small gates load the preamp outputs little (doc/window_headroom.rst). The clock driver opens the transmission gates 3.7 ns to 8.7 ns before it mutes the preamp, at both edges. Each bleed has a fixed part, mirrored from one tail finger, and a part that a slow cm loop trims so that the preamp output sits at 0.79 vdd. Both parts are drawn in common centroid. The loop closes at the core's pins (sense to trim), so that the stability bench can break it on the drawn core. The input pairs sit in isolated p-wells tied to their sources. Each sampling pfet and its dummy sit in an n-well of their own, which two small pfets tie to the preamp output in track and to vdd in hold, so the pfet has no body effect where it conducts and keeps its on-resistance at about 1 kOhm at worst over the hold window at every locked and crossed corner (doc/window_switch.rst). The hold buffers' input pairs (56 um by 2.8 um), folding sources (11.2 um by 5.6 um) and mirror loads (1.4 um by 5.6 um) are sized for matching, and each buffer's output sink carries twice its folding current, so that a full-scale step in track does not make the output overshoot (doc/failures.rst). In power-down an nfet pulls each buffer's output to vss, because the step that turns the second stage off would otherwise reach the floating output through the Miller capacitor. Each block is one hand-written SPICE file in spice/. The sizes come from the tables in risetrack/sizing.

The core (preamp, switches and hold capacitors) is drawn by layout/core.py in gdstk. It is 149.3 um by 243.6 um (36,363 um2) and is DRC and LVS clean as signoff runs them. Every extracted figure is simulated with the core's extracted netlist (capacitance only, coupling kept).

![Drawn core, from layout/plot.py](doc/core_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V |
| inp, inn | in | analog input, 0.8 Vpp differential about 1.0 V |
| outp, outn | out | held output, common mode about 0.79 vdd, 1 pF per side, pulled to vss in power-down |
| clk | in | sample clock, high = track (1 us), low = hold (3 us) |
| ibias | in | 1 uA reference current, sourced into the pin, blocked in power-down |
| enable | in | high = operate, low = power-down, asynchronous to clk |
| reset_n | in | low = power-down and sequencer reset, asynchronous to clk |
| ready | out | high once the differential held output is within 0.05 % of its settled value, low in power-down |

## Sequencer

rtl/sequencer.sv is the wake-up sequencer. bias_en follows enable and reset_n at once, so the bias starts before any clock edge. The clamp falls at the track edge where its two-flop synchroniser passes enable, and ready rises at the second hold edge after that, once the differential held output has settled. enable or reset_n low forces power-down at once. ``make sequencer`` runs it through the stock OpenROAD flow on sky130hd (flow/), constrained to the 250 kS/s clock with budgets on its ports. OpenROAD's write_cdl then writes the routed design as a subcircuit of the kit's standard cells from their CDL, and flow/netlist.py puts its ports in the macro's order, names its supplies vdd and vss, and stops the build if the netlist lacks a port, a cell's SPICE pins differ from its CDL, or a net is left undriven. That netlist is the sequencer inside the macro (spice/risetrack.spice), so the benches of the whole macro drive its own pins. No bench uses the RTL through d_cosim any more.

Its testbench (rtl/sequencer_tb.sv) checks the RTL against a reference model after every event, and fails on any unknown output from reset onward. It covers wake-up at both sides of a track edge, enable glitches shorter than a period, enable dropped and reset_n pulsed at each step of a wake-up and while awake, and the clock stopped in track and in hold.

## Benches

function, power, powerdown and wakeup drive the whole macro through its pins, from power-down at the operating point, so ready rises 13 us into each run and their stimuli start 12 us later than before the sequencer was inside. The wakeup bench wakes the macro twice, 50 ns after and 50 ns before a track edge. Its first enable pulse lasts 42 us, so the steady held value of its full-scale input is taken at least 16 us after ready, and every held output from ready onward is judged against it. Between the two wakes it powers the macro down from operation for 10 us, and the row powerdown_outputs holds the higher of outp and outn at or below vdd from the enable fall to the second wake. The sequencer's standard cells doubled ngspice's time per microsecond of the function bench (measured at tt with a 14-cell netlist of it from Yosys, before the routed one), so sfdr, settling, feedthrough, offset, noise, stability and the short mute bench drive the analog level (subcircuit analog) with bias_en high and clamp low, as the sequencer holds them once ready. An operating point cannot set the sequencer's flip-flops, so the small-signal benches could not use the whole macro in any case. The model bench runs the text of benches/sfdr.sp and benches/undersampled.sp for its transistor records. late_step steps the input by full scale 100 ns before two hold edges, up and then down, and judges the held output at hold edge + 600 ns against its value at the end of that hold. undersampled is the sfdr record with the tone at 29/32 of fs (226.5625 kHz), which folds to bin 3 with its third harmonic in bin 9. switch solves the schematic preamp for the held common mode and gain of its corner and sweeps the schematic sampler's on-resistance over the hold window about them (the swing at the held gain, half the 3-sigma offset and 20 mV on each side), and headroom solves the schematic preamp's operating point at the ends of the input common-mode window, taking the least margin over references of 0.9 uA to 1.1 uA. Both read children of the drawn core, so they judge its schematic.

Every transient bench gives tran a maximum time step, because ngspice's default is the print step. The sfdr, core_sfdr, function, feedthrough, offset and powerdown benches and the model's pedestal run step at most 100 ns, the undersampled record 50 ns, mute, power and wakeup 50 ns, and settling and late_step 20 ns. The transient benches other than powerdown select the KLU solver in their control section, which cut their time by a fifth to a third with the same figures. The small-signal benches keep ngspice's sparse solver, because KLU breaks .noise, and so does powerdown, because with KLU the floating nodes of a powered-down macro stalled its time steps at ff_cold (doc/failures.rst).

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, draws the core, routes the sequencer, runs its testbench and every bench of the whole macro at tt, printing their figures (`make -j` runs the benches side by side) |
| `make test` | the test command: installs the Python packages, then pytest on the measurement and model code, then `signoff run` of signoff/risetrack.toml and signoff/core.toml side by side, each printed whole when it ends, then prints signoff/pending |
| `make layout` | writes build/gds/core.gds from layout/core.py |
| `make sequencer` | runs the stock OpenROAD flow on rtl/sequencer.sv in build/flow and writes its routed netlist as standard-cell spice, build/spice/sequencer.spice |
| `make sequencer-tb` | runs the sequencer's self-checking testbench in Icarus |
| `make model` | runs the model bench at every corner and draws the model's SFDR3 curves into doc/ |
| `make schematic` | runs the macro's benches at every corner with the core's schematic and no mismatch, into build/schematic, for the datasheet's schematic rows, outside CI |
| `make datasheet` | writes the tables and figures of doc/datasheet.rst from the sign-off runs in build/signoff (``make test``), the schematic runs in build/schematic and the flow run in build/flow |
| `make converge` | runs the sfdr bench at every corner with the tolerances ten times tighter than the configuration's |
| `make crossed` | runs each block's shortest bench (`make crossed-blocks`) and the sfdr and undersampled records (`make crossed-sfdr`) at the crossed corners of corners/crossed.toml, outside CI |
| `make window` | runs the sfdr and undersampled records at input CM 0.9 V and 1.1 V and at a reference of 0.9 uA and 1.1 uA, at every corner, and at input CM 0.9 V and 1.1 V at the crossed corners sf_cold_low_rc, sf_cold_1v7, sf_hot_1v7 and ff_hot_1v7, outside CI |
| `make window-mismatch` | runs both records under 10 mismatch samples at ss_cold and at sf_cold_low_rc (corners/mismatch.toml), outside CI |
| `make offset-breakdown` | splits the offset at tt by device group on the schematic core, each device shifted alone by its kit sigma (doc/offset.rst) |
| `make sizing` | sweeps the gm/ID, delay and switch tables and the preamp transfer in ngspice again |

`$PYTHON_EXE layout/plot.py doc/core_layout.png` draws the core's picture from the GDS.

## Required tools

`signoff` is required. It is the project's sign-off: it runs every bench at every corner against the locked limits in signoff/risetrack.limits.toml and signoff/core.limits.toml, and for the core also DRC (KLayout and Magic), LVS (Magic and netgen) and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN.

The benches also need ngspice 45, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenSTA with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen and KLayout, and Python 3.11 with numpy, pytest, gdstk and matplotlib (requirements.txt, installed by `make` and `make test`). The layout picture needs the klayout Python module. The SKY130 kit, with its sky130_fd_sc_hd standard cells, is read from `$PDK_ROOT/sky130A`.

## Layout of the repository

| path | content |
|---|---|
| spice/ | one block a file: transconductor, preamp, sampler, core, buffer, clock_driver, bias, and risetrack (the analog level and the top level), and tail_unit, the one finger of the tail master |
| rtl/ | sequencer.sv, its testbench and the testbench's runner |
| flow/ | the sequencer's flow configuration, constraints, timing script and the netlist writer's wrapper |
| benches/ | ngspice decks, one a figure, and the shared harness |
| layout/ | core.py, the gdstk script of the core, and plot.py for its picture |
| risetrack/ | measurement code run as each bench's post script, the model and its bench, the datasheet generator, the reader of the netlists' sizes, and the sizing sweeps |
| signoff/ | configurations of the macro and of the core, copies of the locked limits, pending list |
| corners/ | configurations of the crossed corners, outside CI |
| tests/ | pytest tests, their cases (tests/cases, each folder with the script that writes it) and the planted faults in tests/faults |
| doc/ | datasheet, design review table, design failure notes, crossed corners, operating window, switch, headroom and offset notes, core layout notes and the pictures |
