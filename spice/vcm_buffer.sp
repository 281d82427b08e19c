* aegrng common-mode buffer

.subckt vcm_buffer vref vcm ibias vdd vss

* bias input
* every nfet is the same 2/2 two-finger instance at 1 uA, so the ratios hold in every kit bin
xmn_in1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_in2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* pfet sources
* 1 uA diode, every pfet here above 7 um so all share the kit's widest bin
xmn_pfeed pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmp_bias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=5 nf=25 ad=1.885 as=1.885 pd=20.54 ps=20.54
* 6 uA into the loop output, 4 uA of it left for sourcing
xmp_source vcm_drive pbias vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=5 nf=150 ad=10.88 as=11.02 pd=118.5 ps=120.1
* 2 uA into vref, returns what the replica takes from the string
xmp_inject vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=5 nf=50 ad=3.625 as=3.77 pd=39.5 ps=41.08

* replica
* two stacked l=0.15 devices, far less drain-induced shift than one and still a low threshold
* weak inversion at 2 uA keeps the gate well above vss at ss, -20 C
xmp_rep1 rep_mid gate vref vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp_rep2 rep_drain gate rep_mid vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn_rep_sink1 rep_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_rep_sink2 rep_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* the gate is driven through a wide lvt follower at 0.25 uA, which holds the replica's drain
* near the follower's drain, so short-channel drain effects cancel, and keeps the replica
* out of triode at ff, 85 C
xmn_level vdd rep_drain gate vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* a quarter of a unit sink, it sits in triode at ss, -20 C and only has to keep the follower on
xmn_gate_sink gate ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* flipped voltage follower
* follower matched to the replica
xmp_fol1 fol_mid gate vcm_drive vcm_drive sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmp_fol2 fol_drain gate fol_mid vcm_drive sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn_fol_sink1 fol_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_fol_sink2 fol_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* shunt at 4 uA, wide so its gate stays low
xmn_shunt vcm_drive fol_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74

* compensation
* dominant pole at the shunt gate
xc_comp fol_drain vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* output filter
* The core's input pairs couple their tail swings into vcm. The loop alone leaves about
* 16 kOhm there at 10 MHz (one over the follower's gm), enough to throw the oscillator off its attractor, and a large
* capacitor on the loop's own output would take its phase margin. The loop therefore
* drives about 30 pF of nfet gate capacitance through 20 kOhm, which carries no dc current.
xrfilter vcm_drive vcm vss sky130_fd_pr__res_high_po w=1 l=60
xmdec0 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec3 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec4 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec5 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec6 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec7 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec8 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdec9 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends vcm_buffer
