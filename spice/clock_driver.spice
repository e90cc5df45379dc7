* clock_driver

.subckt clock_driver track track_b mute mute_b clk bias_en vcas_sw vdd vss

* gate with bias_en, low enable holds the switches open
xnandp1 hold clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnandp2 hold bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnandn1 hold clk nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnandn2 nand_mid bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* switch drivers, about 150 ff each
xtrackp track hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sub-ns edge into the switch gates
xtrackn track hold vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xtrackp
xbarip track_i hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage of skew only
xbarin track_i hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbarip
xtrackbp track_b track_i vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xtrackp
xtrackbn track_b track_i vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xtrackp

* mute delay, four slow stages after the switch edge
xdelay1p delay1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and narrow, slow
xdelay1n delay1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay4p delay4 delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p
xdelay4n delay4 delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xdelay1p

* mute inverters on the vcas_sw rail
xmutebp mute_b delay4 vcas_sw vcas_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two quad gates
xmutebn mute_b delay4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmutebp
xmutep mute mute_b vcas_sw vcas_sw sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmutebp
xmuten mute mute_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmutebp

.ends clock_driver
