* shared bias lines of the transconductors, and the beta DAC's tail line vtb

.subckt gm_bias ibias b0 b1 b2 b3 vtn vtb vbp vcp vcn vdd vss

* tail line, six tail fingers at 2 uA
* the lvt device above the diode holds its drain near the cells' tail node
xtd td vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=6 mult=6
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xts ibias ibias td vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=24 mult=24
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
* the gate line carries no current, the resistor only joins the two pins
xtr ibias vtn vss sky130_fd_pr__res_high_po w=0.35 l=2

* fold source line, five fold fingers at 3 uA, cascoded as in the cells
* sinks copy the tail diode with its lvt device, so their drains match the cells' tails
xpsink ps1 vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=9 mult=9
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsinkc vbp ibias ps1 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=36 mult=36
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xpd pf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=5 mult=5
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdc vbp vcp pf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=5 mult=5
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* fold cascode line, 0.3 V below vdd set by a kit resistor at 2 uA
xcr vdd cr vss sky130_fd_pr__res_high_po w=0.35 l=160
xcd vcp vcp cr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=8 mult=8
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcsinkc vcp ibias cs1 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=24 mult=24
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xcsink cs1 vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=6 mult=6
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* load cascode line, mirror diode and 0.3 V of kit resistor at 2.4 uA
xnsrc nr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=4 mult=4
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xnsrcc vcn vcp nr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=4 mult=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr vcn nd vss sky130_fd_pr__res_high_po w=0.35 l=95
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 m=9 mult=9
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* beta DAC, 6 tail fingers fixed and 8/3 uA at the mid code
* bit 3 and bit 2 switch 2 and 1 tail fingers, bits 1 and 0 stacks of 2 and 4, so
* code 8 is exactly eight tail fingers and vtb equals vtn there
xdf df vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=6 mult=6
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfc dsum ibias df vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=24 mult=24
+ ad=1.22 as=1.22 pd=9.98 ps=9.98

xd3 d3 vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=2 mult=2
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd3c e3 ibias d3 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=8 mult=8
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xd3s dsum b3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 mult=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

xd2 d2 vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2c e2 ibias d2 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=4 mult=4
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xd2s dsum b2 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

xd1a d1a vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1b d1 vtn d1a vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1c e1 ibias d1 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=4 mult=4
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xd1s dsum b1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

xd0a d0a vtn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0b d0b vtn d0a vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0c d0c vtn d0b vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0d d0 vtn d0c vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xd0e e0 ibias d0 vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=4 mult=4
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
xd0s dsum b0 e0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAC current turned up into the vtb diode by a cascoded pfet mirror of equal fingers
xdp dp dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=4 mult=4
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpc dsum vcp dp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=4 mult=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xop op dsum vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 nf=1 m=4 mult=4
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xopc vtb vcp op vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 m=4 mult=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26

* vtb diode, eight tail fingers built as the vtn diode
xbd bd vtb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 m=8 mult=8
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xbs vtb vtb bd vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.25 nf=1 m=32 mult=32
+ ad=1.22 as=1.22 pd=9.98 ps=9.98
.ends gm_bias
