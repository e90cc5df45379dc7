risetrack
=========

Differential track-and-hold macro for a 10-bit SAR ADC on SKY130
----------------------------------------------------------------

risetrack samples a 0.8 Vpp differential input about a 1.0 V common mode at 250 kS/s and holds it for the SAR conversion, driving the SAR DAC (1 pF per side) through two unity-gain buffers. Its preamplifier is muted in hold, so the open sampling switch sees a quiet node and the held sample does not follow the input. A wake-up sequencer inside the macro brings it up from power-down on one enable pin and signals ready once the held outputs are valid.

Features
--------

- Hold-mode SFDR3 of 67 dBc or more near Nyquist at the sign-off corners, with the drawn core extracted
- Hold-mode feedthrough below -100 dB, also under mismatch
- About 150 uW at 250 kS/s, and under 150 nA in power-down with the clock running
- Wake-up from enable to valid outputs in 13.55 us at most, with ready raised only once they are valid
- 1.7 V to 1.9 V supply, -40 C to 85 C, one 1 uA reference current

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

============  =========  ==========================================================================
Pin           Direction  Function
============  =========  ==========================================================================
vdd, vss      supply     1.7 V to 1.9 V
inp, inn      input      analog input, 0.8 Vpp differential about 1.0 V
outp, outn    output     held output, common mode about 0.79 vdd, for 1 pF per side
clk           input      sample clock, high = track (1 us), low = hold (3 us)
ibias         input      1 uA reference current, sourced into the pin, blocked in power-down
enable        input      high = operate, low = power-down; asynchronous to clk
reset_n       input      low = power-down and sequencer reset; asynchronous to clk
ready         output     high once the held outputs are valid; low in power-down
============  =========  ==========================================================================

Operating conditions
--------------------

=============================  ===================================================
Parameter                      Condition
=============================  ===================================================
Supply                         1.7 V to 1.9 V
Temperature                    -40 C to 85 C
Process                        SKY130, typical, slow and fast corners
Input                          0.8 Vpp differential, 1.0 V common mode, 1 kOhm source
Sample clock                   250 kHz, 1 us high (track), 3 us low (hold), 2 ns edges
Reference current              1 uA into ibias
Load                           1 pF to vss on each output
=============================  ===================================================

The corners of every figure below are tt (1.8 V, 27 C), ss_cold and ss_hot (slow transistors, 1.7 V, -40 C and 85 C, high resistance and capacitance) and ff_cold and ff_hot (fast transistors, 1.9 V, -40 C and 85 C, low resistance and capacitance).

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the five corners, and mismatch over fixed-seed samples at tt. The figures come from ``signoff run signoff/risetrack.toml`` and ``signoff run signoff/core.toml`` at reltol 1e-5, vntol 1e-9 and abstol 1e-15. The core (preamp, switches and hold capacitors) is simulated from its extracted layout, and the buffers, clock driver, bias and sequencer from their netlists with estimated wire loads. The model row compares the behavioural model with the transistors on the same record. Noise is an estimate from .noise in track and in hold with kT/C, because ngspice has no periodic noise analysis.

The sign-off corners pair slow transistors with high resistors and capacitors, and fast ones with low. At the other pairings that the supply, temperature and process ranges allow, every block meets its rows, but SFDR3 falls to 60.0 dBc with a slow nfet and a fast pfet at 1.7 V and -40 C with low resistors and capacitors (crossed corners, in the project's doc/crossed.rst).

.. begin generated characteristics
.. end generated characteristics

Operation
---------

In track (clk high) the preamp drives the hold capacitors through the closed transmission gates. At the falling edge of clk the gates open, and 3 ns to 10 ns later transconductor B is switched to cancel A, so the preamp output stops following the input only once the hold node is isolated. The held voltage is buffered to outp and outn for the rest of the hold phase, and the SAR DAC samples them 600 ns after the hold edge at the earliest. At the rising edge of clk the gates close first and the preamp is unmuted after them.

Power-down and wake-up
----------------------

With enable or reset_n low, bias_en is low and every bias gate of the macro is clamped, the reference pin is blocked and the hold nodes are shorted (clamp high). ready is low. The power-down current in the table is measured with the clock running. Nearly all of it is the sequencer's clock tree, which keeps switching while the flip-flops are held in reset (60.9 nA at tt for the sequencer alone, 0.4 nA between clock edges), so stopping the clock in power-down removes it.

When enable rises with reset_n high, bias_en follows at once and the bias starts, with a charge path that drives the tail bias while clamp is high. A two-flip-flop synchroniser passes enable on the rising (track) edges of clk, and its second stage releases the clamp. ready rises at the second falling (hold) edge after the clamp release. Enable or reset_n low at any time forces power-down at once. The wakeup testbench wakes the macro twice through its own pins, 50 ns after and 50 ns before a track edge, and the table gives each event from the enable edge.

.. image:: wakeup_timing.png

.. begin generated wakeup
.. end generated wakeup

Offset
------

The offset is the held differential output with both inputs shorted at 1.0 V, before any trim, over 30 mismatch samples at tt. Its mean and 3-sigma are in the characteristics table.

Area
----

The core is drawn and its area is that of its layout. The sequencer's block is the die of the flow's routed layout. The buffers, the clock driver and the bias are not drawn yet, so their areas are estimates: the area of their devices, each with a 1 um frame, times the ratio of drawn area to device area that the core shows.

.. begin generated area
.. end generated area

Typical curves
--------------

The held spectrum is the 32-point DFT of the hold-centre samples of the sfdr bench at tt, a full-scale tone at 15/32 of fs, from the sign-off run (core extracted). The third harmonic falls in bin 13.

.. image:: held_spectrum.png

The settling curve is the error of the differential output after each hold edge of the settling bench at tt, against the value 50 ns before the end of that hold, from the sign-off run (core extracted). The dashed line is the 0.05 % limit and the dotted line the 600 ns at which the SAR samples.

.. image:: settling.png

SFDR3 against input frequency (full scale) and against amplitude (near 117 kHz) comes from the behavioural model, fitted at each corner by the model bench (``make model``) and run on 1024-sample records.

.. image:: model_sfdr3_frequency.png

.. image:: model_sfdr3_amplitude.png

The layout of the drawn core, from layout/plot.py.

.. image:: core_layout.png
