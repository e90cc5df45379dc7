Crossed corners
===============

The sign-off corners of risetrack pair slow transistors with the low supply and high resistor and capacitor corners, and fast transistors with the high supply and low passives. The specification's ranges (1.7 V to 1.9 V, -40 C to 85 C, process) also allow the other pairings. The shortest bench of each block was run once at fifteen of them, outside CI, before the corners are counted as closed. The locked corners and rows are unchanged.

Corners
-------

Passives marked typical use the kit's nominal resistor and capacitor models.

=================  =======  ======  ======  ========  ========
corner             process  vdd     temp    res       cap
=================  =======  ======  ======  ========  ========
ss_cold_1v9        ss       1.9 V   -40 C   high      high
ff_hot_1v7         ff       1.7 V   85 C    low       low
ss_cold_low_rc     ss       1.7 V   -40 C   low       low
ss_hot_low_rc      ss       1.7 V   85 C    low       low
ff_cold_high_rc    ff       1.9 V   -40 C   high      high
ff_hot_high_rc     ff       1.9 V   85 C    high      high
sf_cold_1v7        sf       1.7 V   -40 C   typical   typical
sf_cold_low_rc     sf       1.7 V   -40 C   low       low
sf_hot_1v7         sf       1.7 V   85 C    typical   typical
sf_cold_1v9        sf       1.9 V   -40 C   typical   typical
sf_hot_1v9         sf       1.9 V   85 C    typical   typical
fs_cold_1v7        fs       1.7 V   -40 C   typical   typical
fs_hot_1v7         fs       1.7 V   85 C    typical   typical
fs_cold_1v9        fs       1.9 V   -40 C   typical   typical
fs_hot_1v9         fs       1.9 V   85 C    typical   typical
=================  =======  ======  ======  ========  ========

sf_cold_low_rc was added after sf_cold_1v7 and ss_cold_low_rc showed the least SFDR3 margin, because the two trends add at that corner.

Running
-------

corners/crossed.toml includes signoff/risetrack.toml and corners/crossed_core.toml includes signoff/core.toml, and each adds the corners above. signoff accepts extra corners in the including file, so every locked row and the configuration's tolerances (reltol 1e-5, vntol 1e-9, abstol 1e-15) apply unchanged. Neither file is in signoff/, so CI does not run them.

``make crossed`` runs core_sfdr, function, stability, settling, powerdown and wakeup at every crossed corner with ``signoff sim ... --samples 0``, and prints each row as signoff judges it. ``make crossed-sfdr`` runs the sfdr bench of the whole macro at the same corners. The results below were taken with the same commands run one corner and bench at a time, two at once, before the sequencer's gate-level netlist joined the macro.

Note that ``--corner`` also applies function_typical, the 2 % row of the typical corner, at the crossed corners. It is printed there and not judged. Every crossed corner meets it anyway.

Results
-------

Every figure below comes from the extracted core (capacitance only, coupling kept) with the buffers, clock driver and bias as schematics, except where marked. Mismatch was not drawn.

All 90 runs met their rows.

=================  ========  =========  ========  ========  ========  =========  =========  =======  =========
corner             core      sample     mute lag  mute lag  phase     settling   power-     wake-up  ready
                   SFDR3     error      hold      track     margin    error      down                error
=================  ========  =========  ========  ========  ========  =========  =========  =======  =========
limit              >= 60     <= 5       3 to 10   3 to 10   >= 60     <= 0.05    <= 500     <= 16    <= 0.05
unit               dBc       %          ns        ns        deg       %          nA         us       %
ss_cold_1v9        77.0      1.54       4.54      5.17      73.2      0.0018     0.16       13.55    0.012
ff_hot_1v7         65.2      0.72       5.61      6.36      77.6      0.0042     39.6       13.55    0.020
ss_cold_low_rc     63.3      0.24       6.23      7.30      83.4      0.0022     0.14       13.55    0.014
ss_hot_low_rc      66.2      0.99       7.67      8.70      75.6      0.0031     1.66       13.55    0.022
ff_cold_high_rc    92.3      1.82       3.67      4.18      75.0      0.0018     0.22       13.55    0.011
ff_hot_high_rc     79.9      0.73       4.55      5.08      75.8      0.0025     56.6       13.55    0.017
sf_cold_1v7        61.8      0.50       5.93      7.09      78.5      0.0020     0.14       13.55    0.012
sf_cold_low_rc     60.5      0.24       5.93      7.09      83.4      0.0022     0.14       13.55    0.012
sf_hot_1v7         65.5      0.27       6.76      7.83      79.0      0.0028     2.51       13.55    0.018
sf_cold_1v9        72.2      0.96       4.27      4.96      77.0      0.0020     0.17       13.55    0.011
sf_hot_1v9         73.3      0.03       5.37      6.10      78.1      0.0026     3.22       13.55    0.017
fs_cold_1v7        77.0      0.83       5.18      5.95      80.5      0.0020     0.16       13.55    0.014
fs_hot_1v7         72.1      0.11       6.30      6.99      80.5      0.0037     25.1       13.55    0.021
fs_cold_1v9        75.4      1.15       3.92      4.41      79.3      0.0020     0.19       13.55    0.012
fs_hot_1v9         84.9      0.14       5.12      5.62      79.8      0.0029     32.8       13.55    0.020
=================  ========  =========  ========  ========  ========  =========  =========  =======  =========

The core SFDR3 floor (largest even bin) lies between -102.0 dBc (sf_cold_low_rc) and -115.8 dBc (fs_hot_1v7). The phase margin is the worst of the buffer and the cm loop in track and in hold. The cm loop sets it at every corner except ff_hot_1v7 and ss_hot_low_rc, where the buffer has 77.6 deg and 75.6 deg. The held gain error spreads from -1.92 % (ss_hot_low_rc) to +3.64 % (ff_cold_high_rc). The input devices keep at least 0.192 V of drain-source voltage at the top of the input range (ff_hot_1v7), against 0.214 V at the locked corners.

The whole macro was run with the sfdr bench at the corners of least core margin:

=================  =========  ==========  ==============
corner             SFDR3      floor       status
=================  =========  ==========  ==============
sf_cold_low_rc     60.00 dBc  -113.8 dBc  met, no margin
sf_cold_1v7        61.29 dBc  -110.6 dBc  met
ss_cold_low_rc     62.61 dBc  -110.4 dBc  met
ff_hot_1v7         64.98 dBc  -108.2 dBc  met
sf_hot_1v7         65.20 dBc  -106.5 dBc  met
ss_hot_low_rc      65.90 dBc  -111.3 dBc  met
=================  =========  ==========  ==============

At sf_cold_low_rc the same run with the tolerances ten times tighter (reltol 1e-6) gave 60.01 dBc, so the figure has converged and sits on the limit. With the core as a schematic the whole macro gives 59.99 dBc there, a miss.

SFDR3 at slow-nfet, cold, low-supply corners
--------------------------------------------

SFDR3 falls as the nfet gets slower and colder, the supply lower and the resistors lower. To find the cause, a copy of the core_sfdr deck that also writes the preamp outputs was run on the core schematic, and the bin-13 content of the held samples was split at the hold edge into three parts: the preamp output 2 ns before the edge, the tracking error of the hold node against the preamp, and the pedestal from the edge to the hold centre. Each part is referred to the cube of the fundamental's phase, so the in-phase part is a cubic term (negative when it compresses) and the quadrature part a dynamic one.

================  ================  ================  ================  ================  ==========
corner            preamp (uV)       tracking (uV)     pedestal (uV)     held (uV)         SFDR3
================  ================  ================  ================  ================  ==========
ss_cold           +33, +75j         -4, -106j         -186, +6j         -156, -25j        68.3 dBc
sf_cold_1v7       -96, +17j         -3, -121j         -215, +4j         -314, -99j        61.9 dBc
sf_cold_low_rc    -142, +5j         -1, -83j          -230, +3j         -374, -75j        60.5 dBc
================  ================  ================  ================  ================  ==========

The pedestal is the largest part at every cold corner and is compressive. It comes from the sampling pfet, whose channel charge bends with the held voltage through body effect. At 1.7 V the hold nodes sit at 1.14 V to 1.54 V, where the nfet_01v8_lvt of the transmission gate is nearly off at -40 C, so the pfet alone carries the window and no nfet charge offsets it. Making the nfet half or twice as wide changed the pedestal by less than 4 %, and pfet dummies of 0.4 or 0.6 of the switch instead of half changed it by 6 % at most. The pedestal scales with the pfet width over the hold capacitance.

The preamp's cubic term changes sign with the resistor corner. RL and RE are the same res_high_po, so the gain holds, but gm RE / 2 falls with the sheet resistance and the degenerated pair's compressive term grows. With high resistors (the locked ss corners) the preamp term is expansive and offsets part of the pedestal. With typical or low resistors it is compressive and adds to it. The locked corners never combine a slow, cold nfet with low resistors, which is why they show 68 dBc and this corner 60.5 dBc.

Proposed change
---------------

This change was not taken. The sampling pfets got n-wells of their own instead, switched to the preamp output in track and to vdd in hold (doc/window_switch.rst). With them the whole macro reads 63.6 dBc at sf_cold_low_rc in the first zone and 63.2 dBc in the second with the core extracted, and at least 64.9 dBc at the other crossed corners of least margin (doc/window.rst), all at the nominal input common mode of 1.0 V. At an input common mode of 1.1 V the same four corners read 51.9 dBc to 59.1 dBc (doc/window.rst). The rest of this section records the change as it was studied.

The change narrows the sampling pfet from 30 um to 24 um (dummies 12 um), enlarges the hold capacitors from 27 um to 30 um square (about 1.8 pF), and lengthens RE from 517 um to 595 um and RL from 137 um to 158 um in proportion. The pfet and capacitor changes cut the pedestal by a third. The tracking error grows, but it lies in quadrature and adds less to the total. The resistors raise gm RE / 2 by 15 %, which shifts the preamp term toward expansion by 20 uV to 45 uV at ss_cold and sf_cold_low_rc. At sf_cold_low_rc the parts become -109, +14j (preamp), -3, -155j (tracking) and -154, +3j (pedestal) uV. Core SFDR3 on the schematic (dBc):

=================  ========  ===========
corner             now       with change
=================  ========  ===========
tt                 75.5      80.5
ss_cold            68.3      71.7
ss_hot             71.9      74.7
ff_cold            73.8      79.8
ff_hot             71.8      75.3
ss_cold_1v9        75.9      72.4
ff_hot_1v7         65.5      67.3
ss_cold_low_rc     63.1      67.1
ss_hot_low_rc      66.3      68.8
ff_cold_high_rc    85.2      81.1
ff_hot_high_rc     81.8      86.5
sf_cold_1v7        61.9      62.9
sf_cold_low_rc     60.5      62.6
sf_hot_1v7         65.9      67.1
sf_cold_1v9        72.4      75.6
sf_hot_1v9         73.7      76.6
fs_cold_1v7        75.2      78.5
fs_hot_1v7         72.5      76.7
fs_cold_1v9        73.8      69.7
fs_hot_1v9         81.8      78.6
=================  ========  ===========

The least SFDR3 over the twenty corners rises from 60.5 dBc to 62.6 dBc (sf_cold_low_rc). Four corners lose 3 dB to 4 dB (ss_cold_1v9, ff_cold_high_rc, fs_cold_1v9 and fs_hot_1v9), the least being 69.7 dBc at fs_cold_1v9. Their breakdown was not taken. The whole macro, all schematic, goes from 59.99 dBc to 61.71 dBc at sf_cold_low_rc.

The change has costs, most of them estimated and not simulated. The pfet's on-resistance rises to about 1.4 kOhm at worst in the window (1.1 kOhm at 30 um). The track time constant grows with RL and the hold capacitors from about 68 ns to about 94 ns in a 1 us track. The split tails' noise, which reaches the input through RE, grows by up to 15 % rms, against a noise stretch row that is already unmet. The held gain of the core rises by 0.2 % (schematic, at ss_cold and sf_cold_low_rc). The hold capacitors themselves grow by 342 um2.

The layout script's sizes were changed to match and the core was run through signoff/core.toml once. It failed DRC (capm.2b_a, capm.11 and met3 spacing at the top edge of the taller capacitors, via3.1_b at (31.4, 140.5)) and LVS (one nfet_01v8_lvt short of the schematic, holdp and holdn missing switch terminals), so the capacitor row and the switch wiring need to be placed again before the change can be judged on the extracted core.

Not run
-------

- Mismatch at the crossed corners (every run used --samples 0).
- The feedthrough, power, noise and offset benches at the crossed corners.
- The whole-macro sfdr bench at the 9 crossed corners with the most core margin.
- sf and fs with high or low passives, other than sf_cold_low_rc, and ss at 1.9 V and 85 C, ff at 1.7 V and -40 C, and tt at the supply and temperature ends.
- With the proposed change: the extracted core, and every bench other than core_sfdr and the sfdr bench at sf_cold_low_rc.
