risetrack
=========

Differential track-and-hold macro for a 10-bit SAR ADC on SKY130
----------------------------------------------------------------

risetrack samples a 0.8 Vpp differential input about a 1.0 V common mode at 250 kS/s and holds it for the SAR conversion, driving the SAR DAC (1 pF per side) through two unity-gain buffers. Its preamplifier is muted in hold, so the open sampling switch sees a quiet node and the held sample does not follow the input. A wake-up sequencer inside the macro brings it up from power-down on one enable pin and signals ready once the differential held output is valid.

Features
--------

.. begin generated features
.. written by python3 -m risetrack.datasheet from build/signoff/*/spec, build/schematic/*/spec, build/flow and spice/

- Hold-mode SFDR3 of 69.5 dBc or more at 15/32 of fs and 65.3 dBc or more at 29/32 of fs, at every sign-off corner with the input common mode at 1.0 V and the drawn core extracted
- Hold-mode SFDR3 of 70.5 dBc or more over 10 mismatch samples at tt
- Hold-mode feedthrough of -130.2 dB or less, and -112.4 dB or less over 10 mismatch samples at tt
- 178 uW at 250 kS/s (tt), and 146 nA or less in power-down with the clock running
- Wake-up from enable to a valid differential output in 12.96 us at most, with ready raised only once it is valid
- Input common mode from 0.9 V to 1.1 V, with SFDR3 of 60.3 dBc or more at its edges
- 487 uV rms of input-referred noise at tt, an ENOB of 8.75 bits with 10-bit quantisation, and an offset of 11.0 mV 3-sigma before trim (14 LSB)
- 1.7 V to 1.9 V supply, -40 C to 85 C, one 1 uA reference current

.. end generated features

Block diagram
-------------

::

               +---------------------- core (drawn) -----------------------+
   inp  ------>| preamp: A cascoded + B switched --- TG ---+--- holdp       |--> buffer --> outp (1 pF)
   inn  ------>| RL to vdd, bleeds, cm loop     --- TG ---+--- holdn       |--> buffer --> outn (1 pF)
               |                                    Chold   Chold   clamp  |
               +-----^--------^------------^------------^----------^-------+
   clk --------> clock_driver: track, track_b first, then mute, mute_b     |
   ibias ------> bias: mirrors, tail master vbt, cm reference, clamps -----+
   enable -----> sequencer (standard cells): bias_en, clamp ---------------+
   reset_n ----> sequencer                   ready --> ready

The preamp is a unity-gain pair of source-degenerated transconductors with nfet_01v8_lvt inputs and res_high_po degeneration. Transconductor A drives the resistor loads through cascodes and is never switched. Transconductor B drives them through a quad of current switches, adding to A in track and cancelling it in hold. CMOS transmission gates sample the preamp outputs onto MIM hold capacitors, and a two-stage Miller op-amp per side buffers each hold node into the load. The clock driver opens the switches before it mutes the preamp and closes them before it unmutes it.

Pins
----

============  =========  ===============================================================================================
Pin           Direction  Function
============  =========  ===============================================================================================
vdd, vss      supply     1.7 V to 1.9 V
inp, inn      input      analog input, 0.8 Vpp differential about 1.0 V
outp, outn    output     held output, common mode about 0.79 vdd, for 1 pF per side, pulled to vss in power-down
clk           input      sample clock, high = track (1 us), low = hold (3 us)
ibias         input      1 uA reference current, sourced into the pin, blocked in power-down
enable        input      high = operate, low = power-down, asynchronous to clk
reset_n       input      low = power-down and sequencer reset, asynchronous to clk
ready         output     high once the differential held output is within 0.05 % of its settled value, low in power-down
============  =========  ===============================================================================================

Operating conditions
--------------------

=============================  ===================================================
Parameter                      Condition
=============================  ===================================================
Supply                         1.7 V to 1.9 V
Temperature                    -40 C to 85 C
Process                        SKY130, typical, slow and fast corners
Input                          0.8 Vpp differential, 1.0 V common mode, 1 kOhm source
Input frequency                DC to 125 kHz, and 125 kHz to 250 kHz undersampled
Sample clock                   250 kHz, 1 us high (track), 3 us low (hold), 2 ns edges
Reference current              1 uA into ibias
Load                           1 pF to vss on each output
=============================  ===================================================

The corners of every figure below are tt (1.8 V, 27 C), ss_cold and ss_hot (slow transistors, 1.7 V, -40 C and 85 C, high resistance and capacitance) and ff_cold and ff_hot (fast transistors, 1.9 V, -40 C and 85 C, low resistance and capacitance).

Electrical characteristics
--------------------------

Each parameter has a limit row and then its figures, each row naming its run. The extracted rows come from ``signoff run signoff/risetrack.toml`` and ``signoff run signoff/core.toml``, in which the core (preamp, switches and hold capacitors) is simulated from its extracted layout and the buffers, clock driver, bias and sequencer from their netlists with estimated wire loads. The schematic rows come from ``make schematic``, the same benches with the core's schematic and no mismatch samples. Minimum and maximum are taken over the five corners, and the mismatch rows over fixed-seed samples at tt, with the mean and 3-sigma. All runs use reltol 1e-5, vntol 1e-9 and abstol 1e-15. The switch and headroom rows simulate schematic children of the drawn core (the sampler, and the preamp with the bias block), as their figure column says. The model row compares the behavioural model with the transistors on the same record. Noise is an estimate from .noise in track and in hold with kT/C, because ngspice has no periodic noise analysis.

The design window is an input common mode of 0.9 V to 1.1 V and a reference of 0.9 uA to 1.1 uA. Its edges are judged by the rows at input CM 0.9 V (ss_cold) and 1.1 V (ss_hot) in the table, and by the headroom rows, and the window is not closed while one of them misses its limit. Every other figure below is taken at 1.0 V and 1 uA. The sweeps over the window, over the reference current and at the crossed corners are recorded in the project's doc/window.rst.

Inputs between 125 kHz and 250 kHz are sampled in the second Nyquist zone with no change of mode. They alias to the first zone, and the held third harmonic folds with them, so a tone at 29/32 of fs is held as a tone at 3/32 of fs with its third harmonic at 9/32.

The sign-off corners pair slow transistors with high resistors and capacitors, and fast ones with low. The other pairings (crossed corners) are run outside the sign-off, and their records are in the project's doc/crossed.rst and doc/window.rst.

.. begin generated characteristics
.. written by python3 -m risetrack.datasheet from build/signoff/*/spec, build/schematic/*/spec, build/flow and spice/

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 10 10 18

   * - Parameter
     - Figure
     - Min
     - Typ (tt)
     - Max
     - Run
   * - Held-sample error, tt (%)
     - limit
     - 
     - 
     - 2
     - specification
   * - 
     - schematic
     - 0.5981
     - 0.5981
     - 0.5981
     - make schematic
   * - 
     - core extracted
     - 1.059
     - 1.059
     - 1.059
     - signoff run signoff/risetrack.toml
   * - Held-sample error (%)
     - limit
     - 
     - 
     - 5
     - specification
   * - 
     - schematic
     - 0.4758
     - 0.5981
     - 1.946
     - make schematic
   * - 
     - core extracted
     - 0.5805
     - 1.059
     - 2.44
     - signoff run signoff/risetrack.toml
   * - Hold-mode SFDR3 (dBc)
     - limit
     - 60
     - 
     - 
     - specification
   * - 
     - schematic
     - 72.3
     - 75.81
     - 75.81
     - make schematic
   * - 
     - core extracted
     - 69.58
     - 73.54
     - 74.51
     - signoff run signoff/risetrack.toml
   * - Hold-mode SFDR3, mismatch (dBc)
     - limit
     - 60
     - 
     - 
     - project row
   * - 
     - core extracted, 10 samples at tt
     - 70.53
     - 73.21
     - 74.87
     - signoff run signoff/risetrack.toml
   * - 
     - mean +- 3-sigma
     - 69.02
     - 73.21
     - 77.4
     - signoff run signoff/risetrack.toml
   * - Floor of the SFDR3 record (dBc)
     - limit
     - 
     - 
     - -80
     - project row
   * - 
     - schematic
     - -136
     - -126.5
     - -126.5
     - make schematic
   * - 
     - core extracted
     - -102.1
     - -101.5
     - -99.47
     - signoff run signoff/risetrack.toml
   * - Hold-mode SFDR3, input CM 0.9 V (dBc)
     - limit
     - 60
     - 
     - 
     - project row
   * - 
     - schematic
     - 62.09
     - 
     - 62.09
     - make schematic
   * - 
     - core extracted
     - 60.33
     - 
     - 60.33
     - signoff run signoff/risetrack.toml
   * - Hold-mode SFDR3, input CM 1.1 V (dBc)
     - limit
     - 60
     - 
     - 
     - project row
   * - 
     - schematic
     - 65.04
     - 
     - 65.04
     - make schematic
   * - 
     - core extracted
     - 64.2
     - 
     - 64.2
     - signoff run signoff/risetrack.toml
   * - Hold-mode SFDR3, 29/32 of fs (dBc)
     - limit
     - 60
     - 
     - 
     - specification
   * - 
     - schematic
     - 70.69
     - 74.21
     - 74.21
     - make schematic
   * - 
     - core extracted
     - 65.37
     - 69.35
     - 71.59
     - signoff run signoff/risetrack.toml
   * - Floor of the undersampled record (dBc)
     - limit
     - 
     - 
     - -80
     - project row
   * - 
     - schematic
     - -130.1
     - -124
     - -118.7
     - make schematic
   * - 
     - core extracted
     - -110.4
     - -110.4
     - -104.1
     - signoff run signoff/risetrack.toml
   * - Switch on-resistance over the hold window (Ohm)
     - limit
     - 
     - 
     - 1500
     - project row
   * - 
     - schematic sampler, a child of the core
     - 195.8
     - 297.3
     - 879.8
     - signoff run signoff/risetrack.toml
   * - Tail VDS - VDSAT, input CM 0.9 V (V)
     - limit
     - 0.05
     - 
     - 
     - project row
   * - 
     - schematic preamp and bias
     - 0.1293
     - 0.1817
     - 0.2277
     - signoff run signoff/risetrack.toml
   * - Input-device VDS - VDSAT, input CM 1.1 V (V)
     - limit
     - 0.05
     - 
     - 
     - project row
   * - 
     - schematic preamp and bias
     - 0.1069
     - 0.2123
     - 0.3231
     - signoff run signoff/risetrack.toml
   * - SFDR3 of the core alone (dBc)
     - limit
     - 60
     - 
     - 
     - specification
   * - 
     - schematic
     - 72.33
     - 75.52
     - 75.52
     - make schematic
   * - 
     - core extracted
     - 69.27
     - 73.28
     - 74.33
     - signoff run signoff/core.toml
   * - Model SFDR3 against transistors (dB)
     - limit
     - 
     - 
     - 3
     - specification
   * - 
     - model against core extracted
     - 0.828
     - 0.828
     - 0.828
     - signoff run signoff/risetrack.toml
   * - Hold-mode feedthrough (dB)
     - limit
     - 
     - 
     - -75
     - specification
   * - 
     - schematic
     - -209.4
     - -209.4
     - -196.8
     - make schematic
   * - 
     - core extracted
     - -132.4
     - -131.1
     - -130.3
     - signoff run signoff/risetrack.toml
   * - Hold-mode feedthrough, mismatch (dB)
     - limit
     - 
     - 
     - -75
     - specification
   * - 
     - core extracted, 10 samples at tt
     - -130.9
     - -120
     - -112.4
     - signoff run signoff/risetrack.toml
   * - 
     - mean +- 3-sigma
     - -141.1
     - -120
     - -98.85
     - signoff run signoff/risetrack.toml
   * - Settling error 600 ns after the hold edge (%)
     - limit
     - 
     - 
     - 0.05
     - specification
   * - 
     - schematic
     - 0.001033
     - 0.001125
     - 0.002083
     - make schematic
   * - 
     - core extracted
     - 0.001722
     - 0.001866
     - 0.003506
     - signoff run signoff/risetrack.toml
   * - Settling error after a step late in track (%)
     - limit
     - 
     - 
     - 0.05
     - project row
   * - 
     - schematic
     - 0.0003879
     - 0.0005749
     - 0.0008037
     - make schematic
   * - 
     - core extracted
     - 0.0002346
     - 0.0007405
     - 0.001202
     - signoff run signoff/risetrack.toml
   * - Mean supply power (uW)
     - limit
     - 
     - 
     - 220
     - specification
   * - 
     - schematic
     - 178.2
     - 178.2
     - 178.2
     - make schematic
   * - 
     - core extracted
     - 178.2
     - 178.2
     - 178.2
     - signoff run signoff/risetrack.toml
   * - Power-down current (nA)
     - limit
     - 
     - 
     - 500
     - specification
   * - 
     - schematic
     - 53.79
     - 61.49
     - 145
     - make schematic
   * - 
     - core extracted
     - 53.83
     - 61.54
     - 145.1
     - signoff run signoff/risetrack.toml
   * - Wake-up time (us)
     - limit
     - 
     - 
     - 16
     - specification
   * - 
     - schematic
     - 12.95
     - 12.95
     - 12.95
     - make schematic
   * - 
     - core extracted
     - 12.95
     - 12.95
     - 12.95
     - signoff run signoff/risetrack.toml
   * - Differential output error from ready onward (%)
     - limit
     - 
     - 
     - 0.05
     - project row
   * - 
     - schematic
     - 0.000848
     - 0.002413
     - 0.008504
     - make schematic
   * - 
     - core extracted
     - 0.0012
     - 0.009259
     - 0.02494
     - signoff run signoff/risetrack.toml
   * - Margin of the outputs below vdd in power-down (mV)
     - limit
     - 0
     - 
     - 
     - project row
   * - 
     - schematic
     - 148.3
     - 160.5
     - 169
     - make schematic
   * - 
     - core extracted
     - 142.3
     - 156.2
     - 164.9
     - signoff run signoff/risetrack.toml
   * - Phase margin (deg)
     - limit
     - 60
     - 
     - 
     - specification
   * - 
     - schematic
     - 73.3
     - 77.26
     - 81.39
     - make schematic
   * - 
     - core extracted
     - 71.31
     - 77
     - 81.37
     - signoff run signoff/risetrack.toml
   * - Switch open to mute (ns)
     - limit
     - 3
     - 
     - 10
     - project row
   * - 
     - schematic
     - 3.664
     - 5.313
     - 7.692
     - make schematic
   * - 
     - core extracted
     - 3.662
     - 5.311
     - 7.69
     - signoff run signoff/risetrack.toml
   * - Switch closed to unmute (ns)
     - limit
     - 3
     - 
     - 10
     - project row
   * - 
     - schematic
     - 4.175
     - 6.057
     - 8.713
     - make schematic
   * - 
     - core extracted
     - 4.173
     - 6.055
     - 8.711
     - signoff run signoff/risetrack.toml
   * - Input-referred noise (estimate) (uV)
     - limit
     - 
     - 
     - 150
     - specification, stretch
   * - 
     - schematic
     - 441.5
     - 496.6
     - 538.2
     - make schematic
   * - 
     - core extracted
     - 433.3
     - 486.6
     - 526.6
     - signoff run signoff/risetrack.toml
   * - Offset before trim (mV)
     - limit
     - -10
     - 
     - 10
     - project row, stretch
   * - 
     - core extracted, mean +- 3-sigma of 30 samples at tt
     - -10.92
     - 0.1201
     - 11.16
     - signoff run signoff/risetrack.toml
   * - Sequencer testbench failures
     - limit
     - 
     - 
     - 0
     - specification
   * - 
     - RTL
     - 0
     - 0
     - 0
     - signoff run signoff/risetrack.toml
   * - Sequencer slack, slow corner (ns)
     - limit
     - 0
     - 
     - 
     - specification
   * - 
     - routed gates
     - 0.663
     - 0.663
     - 0.663
     - signoff run signoff/risetrack.toml
   * - Sequencer slack, fast corner (ns)
     - limit
     - 0
     - 
     - 
     - specification
   * - 
     - routed gates
     - 0.166
     - 0.166
     - 0.166
     - signoff run signoff/risetrack.toml
   * - Sequencer routing violations
     - limit
     - 
     - 
     - 0
     - specification
   * - 
     - routed gates
     - 0
     - 0
     - 0
     - signoff run signoff/risetrack.toml

.. end generated characteristics

Operation
---------

In track (clk high) the preamp drives the hold capacitors through the closed transmission gates. At the falling edge of clk the gates open, and 3 ns to 10 ns later transconductor B is switched to cancel A, so the preamp output stops following the input only once the hold node is isolated. The held voltage is buffered to outp and outn for the rest of the hold phase, and the SAR DAC samples them 600 ns after the hold edge at the earliest. At the rising edge of clk the gates close first and the preamp is unmuted after them.

Power-down and wake-up
----------------------

With enable or reset_n low, bias_en is low and every bias gate of the macro is clamped, the reference pin is blocked, the hold nodes are shorted (clamp high) and each buffer pulls its output to vss. ready is low. The power-down current in the table is measured with the clock running. Nearly all of it is drawn at the clock edges by the sequencer's clock buffers and flip-flop clock inputs, which keep switching while the flip-flops are held in reset (60.9 nA at tt for the sequencer alone, 0.4 nA between clock edges), so stopping the clock in power-down removes it.

When enable rises with reset_n high, bias_en follows at once and the bias starts, with a charge path that drives the tail bias while clamp is high. A two-flip-flop synchroniser passes enable on the rising (track) edges of clk, and its second stage releases the clamp. ready rises at the second falling (hold) edge after the clamp release. Enable or reset_n low at any time forces power-down at once. The sequencer's flip-flops have no power-on reset of their own, so enable or reset_n must be low until the supply is up. The wakeup testbench wakes the macro twice through its own pins, 50 ns after and 50 ns before a track edge, and the table gives each event from the enable edge. Valid means that the differential held output, v(outp) - v(outn), is within 0.05 % of its settled value, and the wake-up time and ready are judged on it alone: the common mode of the outputs is not part of that figure and can still be settling when ready rises. The diagram shows the first wake-up at tt, from the sign-off run (core extracted).

.. image:: wakeup_timing.png

.. begin generated wakeup
.. written by python3 -m risetrack.datasheet from build/signoff/*/spec, build/schematic/*/spec, build/flow and spice/

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable to next track edge
     - bias_en (ns)
     - clamp release (us)
     - ready (us)
     - differential output valid (us)
     - wake-up (us)
   * - tt
     - 3952 ns
     - 0.8
     - 7.95
     - 12.95
     - 9.55
     - 12.95
   * - tt
     - 52 ns
     - 0.8
     - 4.05
     - 9.05
     - 9.65
     - 9.65
   * - ss_cold
     - 3952 ns
     - 1.4
     - 7.95
     - 12.95
     - 9.55
     - 12.95
   * - ss_cold
     - 52 ns
     - 1.4
     - 4.05
     - 9.05
     - 9.65
     - 9.65
   * - ss_hot
     - 3952 ns
     - 1.2
     - 7.95
     - 12.95
     - 9.55
     - 12.95
   * - ss_hot
     - 52 ns
     - 1.2
     - 4.05
     - 9.05
     - 9.65
     - 9.65
   * - ff_cold
     - 3952 ns
     - 0.7
     - 7.95
     - 12.95
     - 9.55
     - 12.95
   * - ff_cold
     - 52 ns
     - 0.7
     - 4.05
     - 9.05
     - 9.65
     - 9.65
   * - ff_hot
     - 3952 ns
     - 0.7
     - 7.95
     - 12.95
     - 9.55
     - 12.95
   * - ff_hot
     - 52 ns
     - 0.7
     - 4.05
     - 9.05
     - 9.65
     - 9.65

.. end generated wakeup

Accuracy for a 10-bit converter
-------------------------------

The offset is the held differential output with both inputs shorted at 1.0 V, before any trim, over 30 mismatch samples at tt. Shifting each device alone by one sigma of the kit's mismatch, on the schematic core, puts 5.8 mV of the 3-sigma on the preamp tails, 4.1 mV on the trimmed part of the bleeds, 3.7 mV on the buffer input pairs, 2.7 mV on the load resistors, 2.6 mV each on the fixed part of the bleeds and the preamp input pairs, and 2.4 mV each on the buffers' folding sources and mirror loads (9.9 mV in all, the project's doc/offset.rst). The macro has no trim of its own.

The held gain error is the least-squares slope of the held staircase of the function bench against its input, less one. In LSB it is the error of the full-scale span of 1024 codes. The noise is the input-referred estimate of the noise bench, and the ENOB is that of a full-scale sine with this noise and the quantisation noise of 10 bits, before offset, gain and distortion. The analysis of the noise is in the project's doc/noise.rst. The table comes from the extracted sign-off run.

.. begin generated accuracy
.. written by python3 -m risetrack.datasheet from build/signoff/*/spec, build/schematic/*/spec, build/flow and spice/

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Condition
     - Value
     - LSB
   * - LSB of a 10-bit conversion of 0.8 Vpp
     - 
     - 781.25 uV
     - 1
   * - Quantisation noise
     - 
     - 225.5 uV rms
     - 0.289 rms
   * - Offset before trim, mean
     - 30 samples at tt
     - 0.12 mV
     - 0.2
   * - Offset before trim, 3-sigma
     - 30 samples at tt
     - 11.04 mV
     - 14.1
   * - Held gain error, typical
     - tt
     - -2.02 %
     - -20.7
   * - Held gain error, lowest
     - ff_hot
     - -4.76 %
     - -48.7
   * - Held gain error, highest
     - ss_cold
     - 1.08 %
     - 11.1
   * - Input-referred noise, typical
     - tt
     - 487 uV rms
     - 0.62 rms
   * - SNR and ENOB with 10-bit quantisation, typical
     - tt
     - 54.4 dB
     - 8.75 bits
   * - Input-referred noise, least
     - ss_cold
     - 433 uV rms
     - 0.55 rms
   * - SNR and ENOB with 10-bit quantisation, least
     - ss_cold
     - 55.3 dB
     - 8.89 bits
   * - Input-referred noise, largest
     - ff_hot
     - 527 uV rms
     - 0.67 rms
   * - SNR and ENOB with 10-bit quantisation, largest
     - ff_hot
     - 53.9 dB
     - 8.66 bits

.. end generated accuracy

Area
----

The core is drawn and its area is that of its layout. The sequencer's block is the die of the flow's routed layout. The buffers, the clock driver and the bias are not drawn yet, so their areas are estimates: the area of their devices, each 1 um wider and longer, times the ratio of drawn area to device area that the core shows.

.. begin generated area
.. written by python3 -m risetrack.datasheet from build/signoff/*/spec, build/schematic/*/spec, build/flow and spice/

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - core (preamp, switches, hold capacitors)
     - 36,363
     - drawn
   * - sequencer
     - 1,600
     - routed by the flow, 40 um by 40 um with 294 um2 of cells
   * - buffer x 2
     - 13,553
     - estimate, device area times 2.3 as in the drawn core
   * - clock_driver
     - 413
     - estimate, device area times 2.3 as in the drawn core
   * - bias
     - 8,204
     - estimate, device area times 2.3 as in the drawn core
   * - total
     - 60,133
     - drawn, routed and estimated parts together

.. end generated area

Typical curves
--------------

The held spectrum is the 32-point DFT of the hold-centre samples of the sfdr bench at tt, a full-scale tone at 15/32 of fs, from the sign-off run (core extracted). The third harmonic falls in bin 13.

.. image:: held_spectrum.png

The settling curve is the error of the differential output after each hold edge of the settling bench at tt, against the value 50 ns before the end of that hold, from the sign-off run (core extracted). The dashed line is the 0.05 % limit and the dotted line the 600 ns at which the SAR samples. The settling bench steps its input at the track edges, so by the hold edge the output has followed most of the step. The late-step row of the table steps the input by full scale 100 ns before the hold edge instead, where the preamp has not finished tracking and the buffer outputs still move by about 0.27 V in hold (ss_hot, sign-off run). Its error is taken in % of the 0.8 V full scale, because the value held after such a step can lie near zero.

.. image:: settling.png

SFDR3 against input frequency (full scale, both Nyquist zones up to fs) and against amplitude (near 117 kHz) comes from the behavioural model, fitted at each corner by the model bench (``make model``) and run on 1024-sample records. The dotted line marks fs/2, above which the input is undersampled. These curves were drawn in an earlier step and were not drawn again after the maximum time steps and the tail unit of this one. The model's agreement with the transistors on the sign-off record is the model row of the table.

.. image:: model_sfdr3_frequency.png

.. image:: model_sfdr3_amplitude.png

The layout of the drawn core, from layout/plot.py.

.. image:: core_layout.png
