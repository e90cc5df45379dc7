* clock_driver

.subckt clock_driver track track_b mute mute_b clk bias_en vdd vss

* gate with bias_en, low enable holds the switches open
xnandp1 hold clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnandp2 hold bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnandn1 hold clk nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnandn2 nand_mid bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* switch drivers, about 150 ff each
xtrackp track hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sub-ns edge, 0.18 long because 0.15 leaks 366 na off at ff_hot
xtrackn track hold vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sub-ns edge
xbarip track_i hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage of skew only, 0.18 long as xtrackp
xbarin track_i hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbarip
xtrackbp track_b track_i vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sub-ns edge, on in power-down
xtrackbn track_b track_i vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xtrackn

* mute delay, four slow stages after the switch edge
xdelay1p delay1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and narrow, 4 ns to 9 ns of lag over corners
xdelay1n delay1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay4n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p

* mute rail, cut and grounded in power-down so that the quad rests off
xpdp pd bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xpdn pd bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xrailon mute_rail pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for the mute edges, 0.18 long as xtrackp
xrailoff mute_rail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum clamp

* mute buffers, small so that the slow chain sees little load
xbufferap delay5 delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on delay4
xbufferan delay5 delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xbufferap
xbufferbp delay6 delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper to the mute inverters
xbufferbn delay6 delay5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xbufferbp

* mute inverters
xmutebp mute_b delay6 mute_rail mute_rail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the quad gates of both sides with their wiring
xmutebn mute_b delay6 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmutebp
xmutep mute mute_b mute_rail mute_rail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmutebp
xmuten mute mute_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmutebp

.ends clock_driver
