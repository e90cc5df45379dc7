Operating window
================

risetrack is specified at an input common mode of 1.0 V and a reference of 1 uA. A driver in a microcontroller gives neither exactly, so the macro is designed for an input common mode of 0.9 V to 1.1 V and a reference of 0.9 uA to 1.1 uA at every locked corner and at the crossed corners of doc/crossed.rst, in both Nyquist zones. The crossed corners were first run at the nominal input only, and their common-mode edges are run at the four of least margin. The records below run outside CI. Each table names the command that made it and the design it ran on. Figures are SFDR3 in dBc from the 32-point hold-centre record, 15/32 of fs (first zone) and 29/32 of fs (second zone), with the core extracted and the other blocks as schematics, at the configuration's tolerances (reltol 1e-5).

Budgets
-------

==================================================  ============  ==============================================
budget                                              limit         testbench and row
==================================================  ============  ==============================================
transmission gate on-resistance, hold window        <= 1.5 kOhm   switch, row switch_ron (doc/window_switch.rst)
tail VDS - VDSAT, bottom of the input at CM 0.9 V   >= 50 mV      headroom, row tail_headroom                  
input VDS - VDSAT, top of the input at CM 1.1 V     >= 50 mV      headroom, row input_headroom                 
SFDR3 over the whole window                         >= 63 dBc     aim; the limit is 60 dBc
==================================================  ============  ==============================================

The switch's budget is met at every locked and crossed corner over the hold window of each corner (1001 Ohm at worst, sf_cold_1v7) since the sampling pfets got switched wells (doc/window_switch.rst). The headroom rows take the least margin over references of 0.9 uA to 1.1 uA. The drawn preamp of the window meets both budgets at every locked corner, the tails by 129 mV (ss_cold) and the input devices by 107 mV (ss_hot), where the landed preamp kept 91.6 mV and 38.8 mV. The headroom testbench was not run at the crossed corners on the drawn sizes, whose schematic margins for the third attempt are in doc/window_headroom.rst.

Input common mode
-----------------

``make window`` (first command) on the drawn core of the window's preamp (doc/window_headroom.rst, The drawn core), with the core extracted, in dBc with the third-harmonic phasor in uV:

=========  ====================  ====================  ====================  ====================
corner     CM 0.9 V,             CM 0.9 V,             CM 1.1 V,             CM 1.1 V,
           15/32 of fs           29/32 of fs           15/32 of fs           29/32 of fs
=========  ====================  ====================  ====================  ====================
tt         69.2 (+129, -41j)     70.5 (+113, -29j)     69.9 (-95, -82j)      66.7 (-101, -149j)
ss_cold    60.3 (+393, +3j)      60.3 (+359, +148j)    67.1 (-143, -103j)    64.6 (-152, -179j)
ss_hot     68.1 (+141, -65j)     68.4 (+127, -77j)     64.2 (-187, -151j)    61.3 (-191, -273j)
ff_cold    71.6 (+98, -33j)      74.4 (+74, -4j)       71.1 (-94, -54j)      69.0 (-98, -98j)
ff_hot     74.0 (-7, -76j)       70.1 (-27, -116j)     68.1 (-117, -94j)     64.9 (-129, -174j)
=========  ====================  ====================  ====================  ====================

Every figure meets the limit of 60 dBc. Four miss the aim of 63 dBc: both zones at ss_cold with CM 0.9 V (60.3 dBc), where the tails' drain dependence gives an expansive in-phase part, and the second zone at ss_hot with CM 1.1 V (61.3 dBc), where the input devices' VDS at the top of the input and the lag of the cascodes give a compressive one. The floor (largest even bin) lies at or under -99.7 dBc in every run. Before the window's preamp, the same command gave 51.2 dBc to 76.0 dBc on the landed design, with six of the twenty figures under 60 dBc: 54.1 dBc and 51.2 dBc at ss_cold with CM 0.9 V, 57.1 dBc and 56.5 dBc at ss_hot with CM 1.1 V, and in the second zone 57.5 dBc at ss_hot and 59.8 dBc at tt with CM 0.9 V.

Reference current
-----------------

``make window`` (second command) runs the same records at a reference of 0.9 uA and 1.1 uA at every corner, on the drawn core of the window's preamp, in dBc with the third-harmonic phasor in uV:

.. begin reference table

=========  ====================  ====================  ====================  ====================
corner     0.9 uA,               0.9 uA,               1.1 uA,               1.1 uA,
           15/32 of fs           29/32 of fs           15/32 of fs           29/32 of fs
=========  ====================  ====================  ====================  ====================
tt         71.8 (-66, -75j)      68.3 (-72, -130j)     74.7 (-11, -72j)      70.2 (-22, -119j)
ss_cold    71.8 (-61, -83j)      68.8 (-71, -126j)     74.3 (+9, -78j)       71.7 (-8, -105j)
ss_hot     68.8 (-82, -114j)     64.9 (-87, -202j)     70.1 (-47, -114j)     65.8 (-60, -193j)
ff_cold    71.3 (-90, -54j)      69.3 (-97, -90j)      77.4 (-19, -50j)      73.6 (-29, -77j)
ff_hot     68.7 (-108, -86j)     65.7 (-117, -157j)    70.2 (-72, -94j)      66.1 (-90, -168j)
=========  ====================  ====================  ====================  ====================

.. end reference table

Every figure meets the aim of 63 dBc. SFDR3 is lower at 0.9 uA than at 1.1 uA at every corner, least at ss_hot in the second zone (64.9 dBc). The floor lies at or under -99.4 dBc.

Crossed corners
---------------

``make crossed-sfdr`` runs both records at every crossed corner, one corner after another. On the drawn core of the window's preamp the same records were run at all fifteen crossed corners side by side with ``signoff sim corners/crossed.toml sfdr undersampled --corner CORNERS --samples 0 --at cm=1.0 -j 4 --out build/crossed/all``, where CORNERS lists the crossed corners of the Makefile, in dBc with the third-harmonic phasor in uV:

.. begin crossed table

=================  ====================  ====================
corner             15/32 of fs           29/32 of fs
=================  ====================  ====================
ss_cold_1v9        74.5 (+57, -51j)      74.7 (+42, -61j)
ff_hot_1v7         66.2 (-151, -106j)    63.6 (-158, -194j)
ss_cold_low_rc     68.6 (-126, -70j)     67.0 (-134, -108j)
ss_hot_low_rc      67.4 (-134, -90j)     65.1 (-134, -163j)
ff_cold_high_rc    75.5 (+26, -63j)      72.5 (+10, -95j)
ff_hot_high_rc     66.9 (-81, -159j)     62.5 (-134, -261j)
sf_cold_1v7        67.3 (-145, -90j)     65.1 (-156, -153j)
sf_cold_low_rc     65.6 (-186, -79j)     64.2 (-193, -138j)
sf_hot_1v7         64.2 (-186, -147j)    61.1 (-209, -263j)
sf_cold_1v9        74.3 (-46, -61j)      70.7 (-58, -100j)
sf_hot_1v9         66.7 (-115, -137j)    62.7 (-151, -238j)
fs_cold_1v7        75.9 (-3, -64j)       72.8 (-13, -89j)
fs_hot_1v7         70.9 (-58, -94j)      66.9 (-61, -163j)
fs_cold_1v9        75.6 (+51, -43j)      76.1 (+39, -49j)
fs_hot_1v9         75.0 (+1, -69j)       70.5 (-9, -115j)
=================  ====================  ====================

.. end crossed table

Every figure meets the limit of 60 dBc, the least being 61.1 dBc in the second zone at sf_hot_1v7, where the top of the input range meets a supply of 1.7 V as at the window's top edge. Three figures miss the aim of 63 dBc, all in the second zone at hot corners: 61.1 dBc at sf_hot_1v7, 62.5 dBc at ff_hot_high_rc and 62.7 dBc at sf_hot_1v9. At sf_cold_low_rc, where an earlier design read 60.00 dBc, the records read 65.6 dBc and 64.2 dBc. The floor lies at or under -97.5 dBc.

``make window`` (third command) runs both records at CM 0.9 V and 1.1 V at the four crossed corners of least margin. On the drawn core of the window's preamp, in dBc with the third-harmonic phasor in uV:

.. begin crossed window table

==============  ====================  ====================  ====================  ====================
corner          CM 0.9 V,             CM 0.9 V,             CM 1.1 V,             CM 1.1 V,
                15/32 of fs           29/32 of fs           15/32 of fs           29/32 of fs
==============  ====================  ====================  ====================  ====================
sf_cold_low_rc  72.8 (-65, -60j)      71.5 (-78, -66j)      63.3 (-246, -90j)     62.1 (-251, -169j)
sf_cold_1v7     76.1 (+10, -62j)      76.5 (-8, -59j)       64.4 (-213, -104j)    62.5 (-223, -189j)
sf_hot_1v7      67.8 (-91, -127j)     64.1 (-116, -210j)    61.0 (-290, -179j)    58.5 (-311, -327j)
ff_hot_1v7      70.7 (-65, -90j)      67.1 (-77, -148j)     62.4 (-251, -135j)    60.4 (-258, -253j)
==============  ====================  ====================  ====================  ====================

.. end crossed window table

At CM 1.1 V one figure misses the limit of 60 dBc: 58.5 dBc in the second zone at sf_hot_1v7, and ff_hot_1v7 meets it by 0.4 dB there. On the landed design all eight figures at CM 1.1 V missed it (51.9 dBc to 59.1 dBc). The held third harmonic is compressive at CM 1.1 V at every corner (-213 uV to -311 uV in phase), and its quadrature part nearly doubles in the second zone, as at the window's top edge (doc/window_headroom.rst, Fourth attempt). The fourth attempt on the schematic gave 60.7 dBc at sf_hot_1v7 in the second zone, so the extracted core costs about 2 dB there. Every figure at CM 0.9 V meets the aim of 63 dBc, the least being 64.1 dBc (sf_hot_1v7, second zone). The floor lies at or under -97.1 dBc.

Mismatch at the slow end
------------------------

``make window-mismatch`` draws 10 samples in both zones at ss_cold and sf_cold_low_rc, on the drawn core of the window's preamp at the nominal CM and reference (dBc):

==============  ==============  =======  =======  =======  ================
record          corner          nominal  least    mean     largest even bin
==============  ==============  =======  =======  =======  ================
sfdr            ss_cold         73.7     69.4     72.0     -76.2
sfdr            sf_cold_low_rc  65.6     62.4     64.8     -78.3
undersampled    ss_cold         70.4     66.8     69.2     -77.7
undersampled    sf_cold_low_rc  64.2     61.5     63.4     -77.8
==============  ==============  =======  =======  =======  ================

Every sample meets 60 dBc in both zones, the least being 61.5 dBc (sample 8 at sf_cold_low_rc, second zone), and about half of the samples at sf_cold_low_rc miss the aim of 63 dBc. The largest even bin rises from under -97 dBc without mismatch to about -76 dBc with it. That bin is the held second harmonic, which the mismatch between the two sides makes, and not the numerical floor that the floor rows judge without mismatch. It lies more than 15 dB under the third harmonic in every sample.

Not run
-------

- ``make crossed-blocks`` (the core alone and the short benches at the crossed corners) on the drawn core of the window's preamp.
- The CM edges at the crossed corners other than the four of the third command, and the reference sweep at the crossed corners.
- Mismatch at the window's edges (CM 0.9 V and 1.1 V) and at the hot corners.
