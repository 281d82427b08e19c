* aegrng hold control

.subckt hold_control x vcm ihold irearm idet hold hold_n vdd vss

* detector bias
* every nfet is the same 2/2 two-finger instance at 2 uA, so the ratios hold in every kit bin
xmn_det1 idet idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_det2 idet idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* window detector
* A degenerated pair compares x with vcm, and only the vcm side's current is sensed: it falls
* below 4 uA when x is 0.3 V high and rises above 12 uA when x is 0.3 V low. Native devices
* keep both sources near the inputs, so the x side has headroom from 0.1 V to the supply.
* x sees one small gate and nothing else. The detector trips within 25 to 30 ns, so even a
* kick that the core brings back by itself within a few tens of ns re-arms the hold once.
xmn_pair_x vdd x side_x vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_pair_vcm sense vcm side_vcm vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 uA tails
xmn_tail_x1 side_x idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_x2 side_x idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_x3 side_x idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_x4 side_x idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_vcm1 side_vcm idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_vcm2 side_vcm idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_vcm3 side_vcm idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_tail_vcm4 side_vcm idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* degeneration, 4 uA at 0.3 V less the pair's own share
* units of the band-gap resistor, so the window is a resistor ratio over corners
xr_window1 side_x window_1 vss sky130_fd_pr__res_high_po w=1 l=45
xr_window2 window_1 window_2 vss sky130_fd_pr__res_high_po w=1 l=45
xr_window3 window_2 window_3 vss sky130_fd_pr__res_high_po w=1 l=45
xr_window4 window_3 side_vcm vss sky130_fd_pr__res_high_po w=1 l=45

* current comparators
* the sensed current, halved, against 2 uA (x too high) and 6 uA (x too low)
* low-threshold pfets keep the sense node well above side_vcm at 1.62 V, -20 C, and their
* length keeps the halved copies within a few percent over the output swing
xmp_sense1 sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_sense2 sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_high below_high sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_low below_low sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_high below_high idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_low1 below_low idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_low2 below_low idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xmn_low3 below_low idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* trip = x too high or x too low
xtrip below_low below_high vss vss vdd vdd trip sky130_fd_sc_hd__nand2b_2

* power-up timer
* The states stay held until ihold has charged these gates past the skewed inverter's
* threshold, after vcm has settled (about 15 us after power-up at tt). The timer and the
* buffer's slew both come from IREF and MOS capacitance, so their order tracks over corners.
xmtimer0 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer1 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer2 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer3 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer4 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer5 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer6 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmtimer7 vss ihold vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* a weak long nfet against a stronger pfet, so the release comes high on the ramp and the
* crowbar current of the slow ramp stays small
xmp_powerup held_powerup ihold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_powerup held_powerup ihold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* re-arm timer
* A trip empties these two gates at once, and irearm refills them in about 3 us, a fifth
* of the power-up time, which is ample for vcm to recover from the charge on the states.
xmrearm0 vss irearm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmrearm1 vss irearm vss vss sky130_fd_pr__nfet_01v8 w=20 l=17 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wide enough to empty 6 pF within 10 ns, so a short trip still gives a full hold
xmn_clear irearm trip vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* skewed like the power-up inverter
xmp_rearm held_rearm irearm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rearm held_rearm irearm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold outputs
* each drives three switch gates in the core and hold also the pin
xhold_n held_powerup held_rearm vss vss vdd vdd hold_n sky130_fd_sc_hd__nor2_2
xhold hold_n vss vss vdd vdd hold sky130_fd_sc_hd__inv_2

.ends hold_control
