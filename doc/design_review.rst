Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, with no simulation, and a second reading of the plan added DR8. The first cut was then reviewed by reading its netlists and benches and by running its decks again, which gave DR9 to DR14. Each row gives the failing case, its severity, the fix taken into the design and the run that covers it now.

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
     - function bench prints input_vds_min_v at every corner; sfdr at ff_hot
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
