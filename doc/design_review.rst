Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, with no simulation, and a second reading of the plan added DR8. The first cut was then reviewed by reading its netlists and benches and by running its decks again, which gave DR9 to DR14. The signed-off macro was reviewed the same way outside its locked conditions (input common mode and reference moved, the second Nyquist zone, a late input step, the switch alone), which gave DR15 to DR22, and the plan's sections on the operating window, undersampling, accuracy and the drawn macro were reviewed before that work, which gave DR23 to DR28. The window's first landing was reviewed by running the sign-off decks again from their run folders and by reading its netlists, notes and datasheet, which gave DR29 to DR34. Rows whose fix belongs to a later step are marked not built yet. Each row gives the failing case, its severity, the fix taken into the design and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A sine at 15/32 of fs is held w tau behind the input, 3.9 % of 0.8 V at tt, so a function row on a sine measures the track lag and not the function.
     - blocking
     - The function bench drives a staircase of eight levels spanning full scale in scrambled order, each applied at a track edge, and compares each held output with its level. The sfdr record keeps 15/32 of fs.
     - function bench, rows function_typical and function
   * - DR2
     - One 1 us acquisition from the clamped common mode leaves 0.09 % to 0.14 % of a full-scale step at the ss corners, so the outputs reach 0.05 % only after the next sample, beyond 16 us.
     - serious
     - The clamp falls at the track edge where the synchroniser passes enable and ready rises at the second hold edge after that, so two acquisitions precede ready.
     - wakeup bench (full-scale DC input, held outputs only)
   * - DR3
     - A resistor-defined output common mode moves by 0.15 V over supply, resistor corner and temperature, and at ff_cold the top of the swing passes the buffer's reach.
     - serious
     - A slow cm loop trims the bleeds so that the preamp output sits at 0.79 vdd from a res_high_po divider. Its phase margin joins the stability row.
     - function bench prints the hold-node cm, stability bench breaks the cm loop in track and in hold
   * - DR4
     - The drawn core's configuration of kind analog cannot include the locked models-kind limits.
     - serious
     - A second locked limits file comes with the layout. Until then the core's items stand in signoff/pending.
     - signoff/pending (core_layout, core_configuration)
   * - DR5
     - SFDR3 terms were added in power with the tt preamp figure, which hid a 62 dBc case at ff_hot.
     - serious
     - It RL near 1 V, terms added in amplitude per corner, buffer first stage of at least 50 dB.
     - sfdr bench at every corner (row sfdr3, open at ss_cold and ff_hot)
   * - DR6
     - The switch closes 3 ns to 10 ns before unmute, so a track does not start from the common mode with no memory.
     - minor
     - Acquisition is budgeted for a full-scale step.
     - settling bench (full-scale steps), function staircase
   * - DR7
     - The whole sign-off fits 30 minutes only with corners run side by side.
     - minor
     - signoff runs corners and benches side by side on the machine's cores.
     - CI run time in the README
   * - DR8
     - Wake-up was tested only with enable just after a track edge. With enable just before one, the clamp falls 4 us after enable and ready follows 5 us later, so a slow bias or cm loop could give a sample that the ADC takes as valid while no row fails, because the figure takes the later of ready and good outputs.
     - serious
     - The wakeup bench wakes twice in one run, enable 50 ns after and 50 ns before a track edge, and the project's own row wakeup_ready_valid fails if any held output from the ready edge onward (hold edge + 600 ns) is more than 0.05 % from its settled value.
     - wakeup bench, rows wakeup and wakeup_ready_valid at every corner
   * - DR9
     - The benches ran at ngspice's default tolerances. The 32-point spectrum then had a floor of -64 dBc to -77 dBc in every bin, so SFDR3 figures near the limit were read off the floor, and the mute-delay sensitivity noted among the design failures was that floor.
     - serious
     - Tolerances in the [spice] options of every configuration, now reltol 1e-5, vntol 1e-9 and abstol 1e-15, because the extracted core's floor at reltol 1e-4 was -78 dBc at ff_cold. The sfdr bench prints floor_dbc, the largest even bin, which the balanced circuit cancels, and the project's row sfdr_floor holds it at or under -80 dBc. ``make converge`` runs the sfdr bench at every corner with tolerances ten times tighter.
     - sfdr bench, rows sfdr3 and sfdr_floor at every corner; ``make converge``
   * - DR10
     - At ff_hot the input device at the top of the input range left saturation (VDS 0.05 V at 1.2 V input), because vcas_gm came from a replica that followed the nfet threshold down while the lvt source rose. SFDR3 read 34.7 dBc.
     - serious
     - The cascode gates of A and the high level of the quad gates are vdd. In DC sweeps of the preamp at ff_hot, with an intermediate sizing (4 um by 4 um tail fingers), the static third harmonic fell from -68 dBc with the gate at 1.75 V to -75 dBc at 1.85 V, and a replica that tracks the input device would have to sit at the rail at the slow corners anyway, so the gates were tied to vdd in place of the replica that the review asked for. The cascodes stay saturated down to the bottom of the output swing, because their threshold with body effect exceeds 0.21 vdd + 0.2 V. The cascodes and the quad were widened to 12 um, so their gate-source voltage leaves the input devices at least 0.21 V of VDS at the top of the range.
     - headroom bench (input_headroom row: VDS - VDSAT of the input devices at input CM 1.1 V with one input at 1.3 V, every corner); sfdr at ff_hot
   * - DR11
     - The preamp set SFDR3 at the slow corners (60.0 dBc at ss_cold): the output resistance of the split tails sat in parallel with the degeneration and moved with the source voltage, and the held gain spread from -6.5 % to +8.1 %.
     - serious
     - Tails of 11 fingers of 8 um by 8 um from a master of one finger (vbt), input devices of 40 um by 1 um, degeneration trimmed to 517 squares for unity gain at tt without the tails' help.
     - sfdr at every corner; function prints gain_error_pct
   * - DR12
     - Noise: 90 % of the track-mode figure came from the split tails and 10 % from the bleeds. The buffers added 289 uV in hold.
     - serious for the stretch row
     - The longer tails cut their 1/f part. The buffer input stage was reworked (tail 8 units, folding sources 5 units, long mirror, larger Miller capacitor). The noise bench prints its per-device summary by group. The stretch row stays open.
     - noise bench (stretch row), doc/failures.rst
   * - DR13
     - Power-down current was 532 nA at ff_hot from off-state leakage of 0.15 um pfets in the clock driver, the clamp inverter and the reference divider.
     - serious
     - Those pfets are 0.18 um long, and the mute rail is cut and grounded in power-down so that the quad rests off.
     - powerdown at every corner
   * - DR14
     - The macro's pins lack enable, reset_n and ready, so the sequencer lives only in the wakeup bench.
     - serious
     - The sequencer is part of the macro. enable, reset_n and ready are pins of the top level beside clk and ibias, and bias_en and clamp are inner nets. The routed sequencer's gate-level netlist, in the kit's standard cells, is simulated inside the transistor-level macro.
     - wakeup at every corner through the macro's own pins, and function, power and powerdown on the whole macro; the sequencer testbench and flow
   * - DR15
     - The input common-mode range was narrow and stated nowhere. With the core extracted, SFDR3 read 55.2 dBc at input CM 0.9 V at ss_cold (tail VDS 0.171 V at the bottom of the input range) and 56.9 dBc at CM 1.1 V at ss_hot (input-device VDS about 0.11 V at the top).
     - serious
     - Design window of input CM 0.9 V to 1.1 V and ibias 0.9 uA to 1.1 uA. Own rows sfdr3_cm_low (ss_cold, CM 0.9 V) and sfdr3_cm_high (ss_hot, CM 1.1 V) at 60 dBc. The headroom testbench and its rows tail_headroom and input_headroom (50 mV each). The core is drawn with tails of a 16 um by 4 um unit, 50 um input pairs, RE of 537 um and cascodes and quad of 6 um nfet_01v8_lvt (doc/window_headroom.rst, four attempts), and with it the edges read 60.3 dBc and 64.2 dBc and the input devices keep 107 mV at ss_hot.
     - rows sfdr3_cm_low, sfdr3_cm_high, tail_headroom and input_headroom; ``make window``
   * - DR16
     - The transmission gate worked at its knee at the bottom of the hold window: the switch bench gave 2.21 kOhm at ss_cold and 3.49 kOhm at sf, 1.7 V, -40 C, and undersampled at 29/32 of fs SFDR3 read 65.5 dBc at ss_cold and 59.3 dBc at sf_cold_low_rc (schematic). A failure note claimed under 1.1 kOhm.
     - serious
     - The sampling pfet and its dummy sit in an n-well of their own per side, tied to the preamp output in track and to vdd in hold by two small pfets, so the pfet loses its body effect where it conducts. Worst on-resistance 960 Ohm over every locked and crossed corner on the first sweep, and 1001 Ohm (sf_cold_1v7) over the hold window of DR31. The failure note now quotes the switch bench. Locked row sfdr3_undersampled and its own floor row undersampled_floor. Planted fault switch_well_on_vdd.
     - switch bench, row switch_ron and its fault; undersampled bench at every corner; ``make crossed``
   * - DR17
     - For the converter the macro gave about 8.7 bits: 490 uV of noise, an offset 3-sigma of 37.2 mV before trim and a held gain spread of 1.8 % over temperature, with no figure in LSB or ENOB.
     - serious for the product
     - Offset: broken down by every device group (doc/offset.rst), the split bleed drawn and the hold buffers sized for matching, 9.20 mV 3-sigma at tt with the core extracted. Noise: the analysis is in doc/noise.rst, and ten attempts within the power budget (doc/failures.rst) did not reach the 350 uV aim, because the tails alone put 370 uV on the hold capacitors at tt. The datasheet gives offset, held gain error and noise in volts and LSB, and the SNR and ENOB that the noise leaves, from the sign-off run.
     - offset and noise benches (stretch rows), ``make offset-breakdown``, datasheet accuracy table
   * - DR18
     - wakeup_ready_valid judged the outputs against hold centres that still drift, so its true margin was smaller than it read, with the tail master's dip at the clamp release.
     - moderate
     - The row now compares each held output from ready onward with the steady held value of the same input, the mean of two held outputs at least 16 us after ready in the same bench, whose first enable pulse was lengthened for it. On the landed bias it read 0.039 % at tt against 0.016 % before. The dip is removed: the boost fingers sit behind their own switch, which opens with no current flowing, and the boost sources' gates are cut from vbp before they are lifted, so the release steps vbt by -0.09 mV at tt (doc/wake_dip.rst). The row reads 0.0093 % at tt and wake-up 12.95 us.
     - wakeup bench, row wakeup_ready_valid; pytest (wakeup_drift, wakeup_steady_short)
   * - DR19
     - The settling row's step arrives at a track edge, so it measures the pedestal's recovery and not a late full-scale step.
     - moderate
     - Own row late_step_settling: full-scale steps 100 ns before the hold edge, error at hold edge + 600 ns in % of 0.8 V, at most 0.05 %, both polarities, at every corner. The planted fault bypassed_null (the Miller capacitor joined to the first stage's output) must fail it.
     - late_step bench; fault bypassed_null; pytest (late-step cases)
   * - DR20
     - core_sfdr drove the core from ideal sources and an ideal mute delay, and the analog level carried no wire loads on the clock and hold nets.
     - minor
     - core_sfdr takes its clocks from the clock driver and its bias from the bias block, fed by a pfet mirror, and the analog level, core_sfdr and the model's block runs carry 50 fF on track, track_b, mute and mute_b and 20 fF on holdp and holdn until those nets are drawn. SFDR3 at tt fell by 1.2 dB with the loads (whole macro) and the model's agreement row moved to 1.79 dB.
     - core_sfdr; sfdr; model
   * - DR21
     - The noise testbench's hold-mode analysis took the buffers' noise 0.25 V off their operating point.
     - minor
     - Each hold node has a keeper (a source behind a 1e9 H choke and a noiseless resistor, open in track) set to its track operating point for the hold analysis, and the bench withholds its figure if the hold nodes move by 1 mV. The old bench read 47 uV low at ss_hot and 17 uV low at ff_hot (doc/noise.rst).
     - noise bench
   * - DR22
     - A 792 kB simulated waveform was committed as a test case, and a hand-written Verilog reader wrote the routed sequencer's netlist where the flow's own writer serves.
     - minor
     - The model's buffer-step case is written by its generator in 5 ns points (16 kB). The routed netlist comes from OpenROAD's write_cdl with the kit's standard-cell CDL, and flow/netlist.py only puts the ports in the macro's order, names the supplies and checks the cells, supply pins and drivers. The new netlist has the same cells and connections as the old one, and the wakeup bench at tt gave the same figures with it.
     - pytest (model fit); ``make sequencer``; wakeup bench
   * - DR23
     - The SFDR3 term budget did not add up, and at 29/32 of fs the on-resistance term grows.
     - serious
     - The sfdr, core_sfdr and undersampled posts print the third-harmonic bin referred to the tone's phase (hd3_real_uv, hd3_imag_uv), so in-phase and quadrature terms are judged apart. With the switched well the pfet's pedestal at sf_cold_low_rc fell from -229 uV to -70 uV and the tracking part from -158j uV to -37j uV (doc/window_switch.rst).
     - undersampled and sfdr benches
   * - DR24
     - At 1.7 V and -40 C the hold window must carry the swing at the held gain, the top budget and half the 3-sigma offset, and closes only with a smaller offset and gain error; mismatch was drawn at tt only.
     - serious
     - The switch's knee no longer bounds the window's bottom (1001 Ohm at worst over the hold window of DR31, sf_cold_1v7). The offset is 9.20 mV 3-sigma about a mean of 0.14 mV at tt with the split bleed and the window's preamp drawn. ``make window-mismatch`` draws 10 samples in both zones at ss_cold and sf_cold_low_rc. The held gain spreads from -4.76 % to +1.08 % over the corners, outside the window's +-1 %, which stands in the pending list.
     - ``make window-mismatch``, recorded in doc/window.rst
   * - DR25
     - The cm loop's trimmed part of a split bleed must span 0 to about 40 % of the bleed over the window, and the named groups explained only part of the offset.
     - serious
     - The offset was broken down by every device group on the schematic core (27.8 mV of 31.7 mV, correlation 0.998 with signoff's 30 draws). The split bleed (fixed part mirrored from the tail master, trimmed part 26 % to 39 % of the bleed over the locked and crossed corners at both ends of the window) is drawn in common centroid and gives 9.20 mV 3-sigma at tt with the core extracted and the window's preamp, whose tails the larger hold-buffer devices and load resistors offset (doc/offset.rst).
     - ``make offset-breakdown``; offset and stability benches
   * - DR26
     - The assembled macro would be checked nowhere, and coupling between its wires is seen in no extraction.
     - serious
     - Not built yet (the drawn macro).
     - the assembled macro's configuration
   * - DR27
     - The plan's CI figure was wrong.
     - serious
     - Each step records its benches' CPU time and the clean clone's wall time in the README.
     - README, CI time
   * - DR28
     - The noise aim of 300 uV is below what the listed steps can give.
     - minor
     - The aim is 350 uV, and doc/noise.rst gives the analysis. The tails alone give 370 uV at tt with the kit's noise model, so 350 uV is out of reach within the power budget as well, and ten attempts are recorded in doc/failures.rst.
     - noise bench (stretch row)
   * - DR29
     - A new tail unit would leave xbleedref and xcmsink, two fingers of the tail master added with the split bleed, at 8 by 8 um, so the fixed bleed and the cm sink fall to about a quarter and the preamp output cm settles 90 mV to 130 mV low. The headroom candidate was judged before the split bleed.
     - serious
     - Every finger on vbt (the tails, xbleedref, xcmsink, xcmtail, the master xdiodetail and xboostdiode) takes its width and length from one tail unit in the netlists, and the layout script draws the drawn ones from the same unit. The headroom bench prints the preamp output cm and the trimmed share of the bleed at both ends of the window (1.34 V and 37 % to 39 % at ss_cold and ss_hot). Run again on the split-bleed netlists with the core as a schematic, the candidate holds the output cm within 3 mV of the landed one with the trim at 37 % to 39 %, keeps at least 104 mV of input headroom and reads 60.6 dBc to 63.2 dBc at the edges of the window in both zones. It is not drawn yet.
     - headroom bench at every corner; the netlist test that every finger on vbt reads the unit; the candidate's records, offset, stability and wake-up runs in doc/window_headroom.rst
   * - DR30
     - The crossed corners were run at the nominal common mode only, while at sf_cold_low_rc with CM 1.1 V SFDR3 is 57.6 dBc.
     - serious
     - ``make window`` runs both records at CM 0.9 V and 1.1 V at sf_cold_low_rc, sf_cold_1v7, sf_hot_1v7 and ff_hot_1v7. At CM 1.1 V all eight figures miss 60 dBc (51.9 dBc at worst, ff_hot_1v7, second zone) and stand in the pending list. At CM 0.9 V they read 65.3 dBc or more.
     - ``make window``, recorded in doc/window.rst
   * - DR31
     - The switch bench swept 0.79 vdd +- 0.21 V, above the bottom of the hold window at ss_cold, and the headroom rows judged 1 uA only.
     - moderate
     - The switch bench solves the schematic preamp for the held common mode and gain of its corner and sweeps +-(0.2 V times the gain + half the 3-sigma offset + 20 mV) about it (1.115 V to 1.571 V at ss_cold, 858 Ohm at worst). The headroom rows take the least margin over 0.9, 1.0 and 1.1 uA, the tails binding at 1.1 uA and the input devices at 0.9 uA.
     - switch and headroom benches at every corner
   * - DR32
     - The offset row held only mean + 3 sigma, so a large negative mean would pass.
     - moderate
     - The row holds min = -10 mV beside max = 10 mV.
     - offset row (stretch), 30 samples
   * - DR33
     - Every transient bench stepped at most at its print step, so tran 5n 136u never stepped over 5 ns, and CI's time was given from a loaded machine.
     - serious for CI
     - Every transient bench gives tran its maximum step (100 ns for sfdr, core_sfdr, function, feedthrough, offset, powerdown and the model's pedestal run, 50 ns for undersampled, mute, power and wakeup, 20 ns for settling) and selects the KLU solver. Against the print-step runs at tt and at each bench's binding corner every figure moved by less than a tenth of its margin. The undersampled floor moved 2.6 dB at 100 ns, so that record runs at 50 ns. make test runs the two configurations side by side, and the clean clone's wall and CPU time are measured with nothing else running.
     - every transient row at tt and its binding corner, before and after (README, CI time); the clean clone's CI time in the README
   * - DR34
     - The datasheet labelled the switch row by its configuration although its bench simulates the schematic sampler, claimed SFDR3 of 67 dBc or more beside a mismatch figure of 64.45 dBc, and said nothing of the window.
     - minor
     - Each row names what its bench simulates (the switch and headroom rows their schematic children of the core), and the feature lines are written by the generator from the figures they quote, the window's edges among them.
     - tests of the datasheet generator; the datasheet written from the sign-off run
   * - DR35
     - Powered down from operation, each output floated, and the Miller capacitor carried xoff's step onto it, 0.46 V to 0.66 V above vdd.
     - serious
     - Each buffer pulls its output to vss in power-down.
     - row powerdown_outputs at every corner
