* state hold switch, node to vcm while hold is high

.subckt hold_switch node vcm hold hold_n vdd vss fingers=12 wn=2 wp=2
* Low-threshold devices keep about 0.3 V of overdrive at vcm with 1.62 V at -20 C, where the
* standard pair is left with under 0.15 V and conducts only a few uS.
xn node hold vcm vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 m={fingers} mult={fingers}
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
* the pfet halves the charge that the nfet injects on release
xp node hold_n vcm vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 m={fingers} mult={fingers}
+ ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends hold_switch
