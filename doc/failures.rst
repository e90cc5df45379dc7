Design failures
===============

Each entry is a failure met while the first cut was brought up at tt, with its cause and the fix that was made. Numbers come from ngspice runs of the schematic.

Preamp gain of 2.4
------------------

The first netlist gave a differential gain of 2.44 instead of 1. The degeneration resistor length had been taken from a 0.35 um wide res_high_po (about 1 kOhm per um) but was drawn 1 um wide, so RE was 55 kOhm instead of about 165 kOhm. The length was recomputed for the 1 um width and then trimmed from the function bench (552 um).

pfet mirror ratios below their width ratios
-------------------------------------------

The bleeds gave 4.8 times the current of their 2 um diode instead of 7, and the buffer folding sources gave 2.2 uA instead of 3.5 uA. The 2 um pfet_01v8 diodes carry more current per micrometre than the wider copies, because the kit's threshold depends on width. The folding sources then carried no more than the input pair, so the buffer cascodes were starved (50 nA) and the output slewed at about 0.1 V/us, which showed as held samples that still moved by 25 % to 100 % during hold. The widths were set from simulation (bleeds 22 um, folding sources 12 um). Unit devices of one width are the better fix and belong to corner closure.

Hold-mode SFDR3 of 50 dBc
-------------------------

The first sfdr run gave 50.1 dBc at tt. Two causes were separated by sampling the preamp output and the hold node on either side of the hold edge.

- The preamp alone gave 63.9 dBc. Its input devices had their bulk at vss, so their threshold moved with the source, which follows the input. This added an expanding third-order term (62 dBc from the transconductor alone). The input pairs now sit in isolated p-wells tied to their sources, which gave 73.5 dBc for the transconductor and 71 dBc for the preamp.
- The pedestal on the hold capacitors carried a cubic term of 0.064 V/V^3 (about 52 dBc). It came from the charge of the 60 um sampling pfet, whose threshold and so whose channel charge bend with the held voltage through body effect, and from its slow gate edge. The pfet was halved to 30 um (dummies 15 um) and the switch drivers were made stronger, which gave 72.4 dBc at tt. The on-resistance stays below 1.1 kOhm in the hold-node window at every corner, against 45 kOhm of RL.

Mute edge too close to the switch edge
--------------------------------------

A review of the clock driver found that the mute delay had never been measured. The function bench now prints it: with 1 um delay inverters the mute edge came 2.0 ns to 3.1 ns after the switch edge, under the 3 ns to 10 ns of the plan. The delay inverters were lengthened to 1.5 um, which gives 3.2 ns (ff_cold) to 6.3 ns (ss_hot). SFDR3 at tt rose from 72.4 dBc to 83.0 dBc, while ff_cold fell from 72.0 dBc to 62.6 dBc. The figure therefore still depends on what happens within a few nanoseconds of the hold edge, and that dependence has not been analysed yet.

Sense capacitor outside the model bins
--------------------------------------

The MOS capacitor of the cm loop was first drawn 30 um long, and ngspice stopped with no model for that size. The nfet_01v8 bins end at 20 um, so it is 30 um wide and 20 um long.

Wake-up of 17 us
----------------

The first sequencer released the clamp at the track edge after the one where the second synchroniser stage rose. With enable just after a track edge the clamp fell at 12 us and ready rose at 17 us, over the 16 us limit. The clamp flop is now the second stage of the synchroniser, so the clamp falls at the edge where enable is passed (8 us) and ready at 13 us.

Time reversal in the cosimulation
---------------------------------

With 100 ps delays on the digital bridges, ngspice stopped at ss_cold, ff_cold and ff_hot with "time reversal in Icarus Shim VPI" at the hold edge where ready rises, because the analog solver stepped back after Icarus had already advanced. With 1 ns delays on the input bridge and the cosimulation model the wakeup bench runs at every corner.

Noise estimate of 696 uV
------------------------

The noise estimate is 696 uV at tt (638 uV to 742 uV over the corners) against about 220 uV in the plan and 150 uV in the stretch row. Most of it (637 uV) is track-mode noise on the hold capacitors, integrated from 1 kHz, and the buffers add 289 uV in hold. No breakdown by device has been run yet. The likely sources are the bleeds and the split tails, whose current noise goes straight into the differential path, and the 1/f noise of the input pairs. The stretch row gates nothing and stays open until that breakdown has been run and the bleeds have been reworked.

Corners not yet closed
----------------------

The first cut was sized at tt. At ff_hot the high-side input device leaves saturation at the top of the input range (VDS of 0.05 V at 1.2 V input), because vcas_gm follows the nfet threshold down while the lvt source rises, and SFDR3 falls to 35 dBc. At ss_cold the held samples lose about 4 % of gain and SFDR3 is 55 dBc. Power-down current is 532 nA at ff_hot from subthreshold leakage of the 0.15 um devices. These rows stand in signoff/pending with their best figures.
