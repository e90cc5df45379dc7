Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, with no simulation, and a second reading of the plan added DR8. Each row gives the failing case, its severity, the fix taken into the design and the run that covers it now.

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
