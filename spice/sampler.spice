* sampler

.subckt sampler holdp holdn inp inn track track_b clamp vdd vss

* p side gate, pfet halved from 60 um because its charge injection set hd3
xswnp inp track holdp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt, conducts at the bottom of the window; 5 um, because its charge at the bottom of the window set hd3 at ss_cold
xswpp inp track_b holdp wellp sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ own n-well, about 1 kohm at worst over the hold window (sf_cold_1v7); 0.18 long because 0.15 leaks 95 pa open at ff_hot
xdumnp holdp track_b holdp vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half size, takes half the channel charge
xdumpp holdp track holdp wellp sky130_fd_pr__pfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half size, in the switch's n-well
xholdp holdp vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pf, kt/c and track tau

* p side well switch
* the n-well follows the preamp output in track, so the pfet's threshold no longer moves with the
* level; in hold it goes to vdd, because a well left on the muted preamp output forward-biases the
* hold-side junction by up to the swing and drooped the held value by 1.3 mv at ss_hot
xwelltrackp wellp track_b inp wellp sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the switch's n-well
xwellholdp wellp track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in a vdd n-well, so its drain junction stays reverse-biased in track

* n side
xswnn inn track holdn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xswnp
xswpn inn track_b holdn welln sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xswpp
xdumnn holdn track_b holdn vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as xdumnp
xdumpn holdn track holdn welln sky130_fd_pr__pfet_01v8 w=15 l=0.18 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as xdumpp
xwelltrackn welln track_b inn welln sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xwelltrackp
xwellholdn welln track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xwellholdp
xholdn holdn vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ as xholdp

* clamp, shorts the hold nodes while the bias settles
xclampinvp clamp_b clamp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, 0.18 long because 0.15 leaks 45 na off at ff_hot
xclampinvn clamp_b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclampn holdp clamp holdn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts hold nodes in microseconds
xclampp holdp clamp_b holdn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xclampn, 0.18 long against leakage as xswpp

.ends sampler
