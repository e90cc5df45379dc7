Noise
=====

The held sample of risetrack carries noise from two sources. In track the preamp, its loads and the sampling gates put noise on the hold capacitors (1.46 pF per side), and the hold edge freezes it. In hold the two buffers add their own noise to the held value while the SAR DAC (1 pF per side) reads it. The preamp's share is about N kT/Chold, where N is the load resistance times the summed gm of the current sources that feed each output, and at fixed linearity and track time constant it falls only as the inverse of the preamp current. Its tails already sit at the lowest gm/ID that the operating window allows, so their own noise sets a floor that the listed steps cannot cross. At 10 bits over 0.8 Vpp differential the LSB is 0.78 mV and the quantisation noise 225.5 uV rms.

Unless a table says otherwise, figures come from the noise testbench at tt with the drawn core extracted (capacitance only, coupling kept) and the other blocks from their netlists:

``signoff sim signoff/risetrack.toml noise --corner tt --samples 0 --out build/noise_tt -j 1``

Figures marked schematic come from the same command with ``--schematic`` (build/noise_tt_schematic).

Noise testbench
---------------

benches/noise.sp runs .noise twice on the analog level, with bias_en high and the clamp released as the sequencer leaves them once ready. ngspice has no periodic noise analysis, so the sampled noise is estimated as follows:

- In track (clock high) the differential noise on the hold nodes is integrated from 1 kHz to 1 GHz. This is what the hold edge freezes, kT/C of the hold capacitors and the switches included.
- In hold (clock low, preamp muted) the differential noise at outp and outn is integrated over the same span. It is what the buffers add to the held value.
- The two add in power and are referred to the input by the track gain at 1 kHz (noise.input_noise_uvrms).

In hold the hold nodes are open, and an operating point lets them drift with the switches' leakage. The earlier testbench set the clock low with ``alter`` and so took the buffers' noise at a held level that no sample has. Each hold node now has a keeper: a source behind a 1e9 H choke, joined to the node by a resistor with ``noisy=0``. The control section opens the resistors (1e15 Ohm) for the track analysis, then sets each source to its hold node's voltage from the track operating point and closes the resistors (1 Ohm) for the hold analysis. The testbench prints the hold nodes in both modes and withholds its figure if they move by 1 mV or more in all.

=========  ==========  ===================  ===================  ======================
run        core        hold node in track   hold node in hold,   hold node in hold,
                                            earlier testbench    keeper
=========  ==========  ===================  ===================  ======================
tt         extracted   1.4377 V             1.160 V              1.4377 V
ss_cold    extracted   1.3483 V             1.094 V              1.3483 V
ff_hot     extracted   1.5307 V             1.777 V, 1.780 V     1.5307 V
ss_hot     extracted   1.3460 V             1.645 V, 1.648 V     1.3460 V
ff_cold    extracted   1.5319 V             1.222 V              1.5319 V
=========  ==========  ===================  ===================  ======================

The earlier testbench's hold levels are from an operating point of its own deck with the clock low. The keeper adds no noise in either mode:

- The keeper resistors are noiseless, and the per-device summaries of both analyses (noise_track.txt and noise_hold.txt in the run folder) list no keeper element. The choke and the source make no noise in ngspice.
- The track analysis gives 406.59 uV at tt, to every printed digit the earlier testbench's figure, so the open keeper loads nothing.
- At 1 kHz the choke's 6.3 TOhm lies 58,000 times above the 109 MOhm of a hold capacitor. The tt deck run again with a 1e12 H choke gave a hold figure of 260.958755 uV against 260.958755 uV (ngspice on a copy of build/noise_tt/spec/noise/tt/run.sp with signoff's start-up file).
- The groups add up to both totals within 1e-3, and the totals hold every noise source of the circuit.

The testbench prints each device group's share in both modes. On the schematic core the groups follow instance paths. The extracted core names its devices by number, so the testbench takes every device's nets from ngspice's expanded listing (``listing e``) and groups the core's devices by the nets they touch: the tails by vbt on the gate and a transconductor source node, the input devices by inp or inn on the gate, the bleeds by bleed_fixed or vbleed on the gate and a transconductor drain node, and so on. The resistor segments carry only internal nets, so they are told apart by the width of their body and head models, 1.5 um for the loads, 1 um for the degeneration and 0.35 um for the sense divider, which holds at every corner though the kit shifts those widths slightly with the resistor corner. Devices with all four terminals on one net (the layout's dummies) form a group of their own. drawn_core collects any extracted device that no group names, and it reads 0 at every corner.

Results
~~~~~~~

=========  ==========  =========  ========  ===============  ==========================
run        core        track      hold      input-referred   earlier testbench
=========  ==========  =========  ========  ===============  ==========================
tt         extracted   406.6 uV   261.0 uV  486.6 uV         485.6 uV (hold 259.2 uV)
tt         schematic   419.4 uV   261.3 uV  496.6 uV
ss_cold    extracted   375.2 uV   237.7 uV  433.3 uV         432.3 uV (hold 235.8 uV)
ff_hot     extracted   418.1 uV   288.7 uV  526.7 uV         509.7 uV (hold 258.9 uV)
ss_hot     extracted   432.6 uV   274.0 uV  513.9 uV         467.3 uV (hold 172.1 uV)
ff_cold    extracted   363.1 uV   240.8 uV  439.9 uV         438.9 uV (hold 239.1 uV)
=========  ==========  =========  ========  ===============  ==========================

The other corners come from the same command with ``--corner C`` (build/noise_C). The earlier testbench's figures at tt are from the same command on this branch before the change, and at the other corners from a copy of that tree (build/attempts/base). At the hot corners its hold nodes had drifted to within 0.06 V (ss_hot, 1.7 V) and 0.12 V (ff_hot, 1.9 V) of the supply, where the buffers gave 172.1 uV and 258.9 uV instead of 274.0 uV and 288.7 uV, so it read 47 uV and 17 uV low there. The track gain at 1 kHz is 0.993 at tt, 1.025 at ss_cold, 0.965 at ff_hot, 0.996 at ss_hot and 0.990 at ff_cold.

Shares at tt, extracted (groups under 1 uV in both modes left out):

========================  ========  ========
group                     track     hold
========================  ========  ========
preamp tails              369.8 uV  2.3 uV
preamp bleeds             124.9 uV  0.8 uV
loads (RL)                62.8 uV
degeneration (RE)         59.6 uV
preamp input devices      36.7 uV
cascodes and quad         27.8 uV
cm loop                   15.7 uV
sampling gates            5.9 uV
buffer input pairs        34.0 uV   130.5 uV
buffer tails              33.6 uV   58.9 uV
buffer folding sources    8.9 uV    86.0 uV
buffer cascodes           4.0 uV    26.6 uV
buffer mirror loads       8.1 uV    77.3 uV
buffer output stages      21.1 uV   183.1 uV
source resistors (bench)  13.1 uV
total                     406.6 uV  261.0 uV
========================  ========  ========

Preamp in track
---------------

Each preamp output is fed by a tail of transconductor A and a tail of B (through the input devices, the cascode and the straight quad device) and by the fixed and trimmed bleeds of the two drain nodes behind it. A noise current at any of those nodes reaches the load almost whole, because the input devices and the cascodes pass it on. The load RL and the hold capacitor filter it with one pole, so the noise frozen on each hold capacitor is

    v^2 = gamma (RL x sum of gm) kT / Chold = gamma N kT / Chold

and twice that differentially. The operating point of the tt run (the deck of build/noise_tt/spec/noise/tt with its control section replaced by ``op`` and a print of gm, id, vds and vdsat of every device, the extracted fingers summed per schematic device) gives:

===============================  =====  ==============  ===========  =============
device                           count  gm each         ID each      vdsat (BSIM)
===============================  =====  ==============  ===========  =============
tails (xtailp, xtailn of A, B)   4      244.8 uS        11.22 uA     61 mV
input devices                    4      248.9 uS        11.21 uA     56 mV
fixed bleeds                     4      22.6 uS         5.33 uA      387 mV
trimmed bleeds                   4      26.5 uS         2.22 uA      133 mV
cascodes and straight quad       4      80.4 uS         3.67 uA      69 mV
===============================  =====  ==============  ===========  =============

RL is 44.8 kOhm (44.61 kOhm body and 0.21 kOhm head, from the schematic operating point), so at each output

    N = 44.8 kOhm x 2 x (244.8 + 22.6 + 26.5) uS = 26.3

of which the tails give 21.9 and the bleeds 4.4. kT/Chold is 2.84e-9 V^2 (53.3 uV) at 27 C. With the long-channel gamma of 2/3 the tails and bleeds would give 317 uV differentially and the tails alone 288 uV. The testbench reads 390 uV for the two groups together, 380 uV of it thermal (tails 359.3 uV, bleeds 124.4 uV) and the rest flicker noise (tails 87.6 uV). The tails' thermal part is 1.25 times the estimate (1.56 in power), so the kit's channel noise in these devices lies well above the long-channel 2/3. The loads and the degeneration resistors (62.8 uV and 59.6 uV) and the cascodes add the rest.

Why noise power falls only as 1/current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kT/Chold falls with a larger hold capacitor, but the track time constant RL Chold (about 66 ns) must stay, so RL falls in proportion. The preamp's linearity is set by its swings: the signal and bias drops across RL and RE, and the tails' and input devices' gm/ID, which the window's headroom fixes. Keeping them means every current grows as RL falls, so every gm grows with it, and N = RL x sum of gm stays as it is. The noise power N kT/Chold then falls as 1/Chold, which is 1/current, and the noise voltage only as the square root of the current. The same holds for the buffers, whose noise in hold is kT/C of their compensation and load capacitances times a factor set by their gm ratios.

Floor of the tails
~~~~~~~~~~~~~~~~~~

At fixed current the tails' share can only fall with their gm/ID, that is with a larger VDSAT. The window's tail budget stops at a VDSAT of 121 mV at input CM 0.9 V and ss_cold, where the tails are sized, so their gm/ID is as low as the window allows. With kT/C alone and gamma 2/3 they give about 285 uV (288 uV from this run's operating point). With the kit's noise model they give 369.8 uV, more than the aim of 350 uV on their own. Without the bleeds and with noiseless buffers, the other groups of the core would still leave 383 uV on the hold capacitors, or 386 uV at the input, so no step outside the tails, RL and Chold can bring tt to 350 uV.

Buffers in hold
---------------

In hold the preamp is muted and the core adds under 3 uV. The 261 uV come from the two buffers, each about 185 uV at its output:

- The output stages give 183 uV, 130 uV per buffer. The ten sinks give 88 uV, the nulling resistor (15 kOhm) 80 uV and the drive 52 uV. Above the loop's unity-gain frequency (5.3 MHz at tt, schematic stability run) the Miller capacitor ties the drive's gate to the output, so the output node looks like 1/gm2 (gm2 = 156 uS) loaded by CL. The output stage's noise currents then reach the output up to gm2/CL, about 25 MHz, and the nulling resistor's noise voltage reaches it whole over the same band, so its share grows with Rz gm2 (2.3 here). That estimate, Rz gm2 kT/CL, gives 97 uV per buffer against the testbench's 80 uV.
- The first stages give 186 uV, 131 uV per buffer: the input pair 92 uV, the folding sources 61 uV, the mirror loads 55 uV, the tails 42 uV and the cascodes 19 uV. In band a unity-gain follower gives about 2 gamma kT/Cc times (1 + gm of the loads / gm of an input device). With 75 uS per input device, 78 uS of folding sources and mirror per side, Cc of 2.45 pF and gamma 2/3 that is 67 uV, about half of what the testbench reads.

The buffers draw 43.5 uA together. A larger Cc lowers the first stage's noise in band but slows the settling after a late step, and the doubled sinks, which keep a full-scale step in track from overshooting, give nearly half of the output stage's noise power.

Cost of 150 uV
--------------

The stretch row asks for 150 uV. At fixed linearity and time constants the noise power of the preamp and buffers falls as 1/current, so 486.6 uV would need 10.5 times their current. From the tt operating point the core draws 50.2 uA (tails 44.9 uA, cm loop, bleed reference and sense divider 5.3 uA) and the buffers 43.5 uA, 168.6 uW at 1.8 V of the 178.1 uW that the power testbench reads. Ten and a half times that is about 990 uA, or about 1.78 mW with the bias, clock driver and reference, eight times the 220 uW limit, with hold capacitors of about 15 pF per side. The specification puts power before noise, so the stretch row stays unmet.

SNR and ENOB
------------

With a full-scale sine (0.283 V rms differential), the noise and 10-bit quantisation add in power:

======================  ===============  ============  ========  ======
noise                   run              with quant.   SNR       ENOB
======================  ===============  ============  ========  ======
0                                        225.5 uV      61.97 dB  10.00
486.6 uV                tt               536.3 uV      54.44 dB  8.75
433.3 uV                ss_cold          488.5 uV      55.25 dB  8.89
526.7 uV                ff_hot           572.9 uV      53.87 dB  8.66
513.9 uV                ss_hot           561.2 uV      54.05 dB  8.68
439.9 uV                ff_cold          494.3 uV      55.15 dB  8.87
496.6 uV                tt, schematic    545.4 uV      54.30 dB  8.73
390.6 uV                                 451.0 uV      55.95 dB  9.00
350 uV (aim)                             416.4 uV      56.64 dB  9.12
150 uV (stretch row)                     270.9 uV      60.38 dB  9.74
======================  ===============  ============  ========  ======

The runs above are extracted unless marked schematic. An ENOB of 9.0 needs 390.6 uV, half an LSB.

Attempts
--------

Ten attempts within the power budget, on the bleeds and on the buffers' first and output stages, are recorded with their figures in the project's doc/failures.rst (Noise within the power budget). None reached the aim of 350 uV at tt. The best with power and SFDR3 unchanged, the nulling resistor halved, gave 483.0 uV on the schematic but took the buffer's phase margin at ff_hot under 60 deg.
