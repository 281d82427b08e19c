* aegrng bias tree

.subckt bias_tree iref ibias ibuf ihold irearm idet vref vdd vss

* reference input
* every nfet is the same 4/2 two-finger instance, 2 uA each, so the ratios hold in every kit bin
xmn_ref1 nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_ref2 nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_ref3 nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_ref4 nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_ref5 nref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_cas1 iref ncas nref vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_cas2 iref ncas nref vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_cas3 iref ncas nref vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_cas4 iref ncas nref vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_cas5 iref ncas nref vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* feed to the pfet diode
* cascoded like the input, so its drain sits at nref whatever vdd does
xmn_feed nfeed iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmn_feed_cas pgate ncas nfeed vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cascode bias
* 1/4 diode at 2 uA, about 0.2 V above a reference gate
xmn_cbias ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_cbias ncas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=5 nf=50 ad=3.625 as=3.77 pd=39.5 ps=41.08

* start-up
* With the cascode gate low, IREF finds no path, so the pin rises and this follower lifts
* the cascode gate. Running, the pin sits about 0.18 V below that gate and the device is off.
xmn_start vdd iref ncas vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet reference diode
* unit finger 0.5/5 carries 40 nA, 50 units make 2 uA
* every pfet here is wider than 7 um in total, so all share the kit's widest bin
* and their per-finger currents agree, because ngspice bins by total width, not by finger
xmp_ref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=5 nf=50 ad=3.625 as=3.77 pd=39.5 ps=41.08

* outputs
* 2 uA, 50 units each, matched to the diode
xmp_bias ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=5 nf=50 ad=3.625 as=3.77 pd=39.5 ps=41.08
xmp_buf ibuf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=5 nf=50 ad=3.625 as=3.77 pd=39.5 ps=41.08
* 4 uA, 100 units, into the window detector's diode
xmp_det idet pgate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=5 nf=100 ad=7.25 as=7.25 pd=82.16 ps=82.16
* 0.8 uA, 20 units each, charge the two hold timers and stop once they are full
xmp_hold ihold pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 nf=20 ad=1.45 as=1.45 pd=16.32 ps=16.32
xmp_rearm irearm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=5 nf=20 ad=1.45 as=1.45 pd=16.32 ps=16.32

* reference voltage
* 250 units copy iref into the string
xmp_vref vref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=5 nf=250 ad=18.12 as=18.27 pd=197.5 ps=199.1
* six 15 kOhm units, the unit of the band-gap resistor, so vref tracks it over corners
xr_vref1 vref vref_1 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref2 vref_1 vref_2 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref3 vref_2 vref_3 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref4 vref_3 vref_4 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref5 vref_4 vref_5 vss sky130_fd_pr__res_high_po w=1 l=45
xr_vref6 vref_5 vss vss sky130_fd_pr__res_high_po w=1 l=45
* 1 pF filter, a 2 MHz pole with the string
xc_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
* gate lines along the mirror arrays
cwire_pgate pgate vss 30f

.ends bias_tree
