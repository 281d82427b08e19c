.subckt slicer inp inn clk bit vdd vss

* clock buffers
xclkinv clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1
* drives the latch tail, four reset devices and two flops
xclkbuf clk_b vss vss vdd vdd clk_e sky130_fd_sc_hd__inv_2

* swap divider and phase flop
* the divider toggles on the falling edge and has no reset, because either start state is valid
xdivider clk_e swap_n vdd vss vss vdd vdd swap sky130_fd_sc_hd__dfrtn_1
xswapinv swap vss vss vdd vdd swap_n sky130_fd_sc_hd__inv_1
* the phase is taken on the rising edge, so it names the input order that the latch just saw
xphase clk_e swap vss vss vdd vdd phase sky130_fd_sc_hd__dfxtp_1

* switch gate drive
* the pass gate delays the true line by about the inverter's delay, so that both gate lines cross
* together and the incoming switches take up the charge that the outgoing ones leave on x
xpassn swap vdd swap_pass vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpassp swap vss swap_pass vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate swap_n vss vss vdd vdd gate sky130_fd_sc_hd__inv_1
xgate_n swap_pass vss vss vdd vdd gate_n sky130_fd_sc_hd__inv_1

* input swap
* lvt pfets carry the input at ss, cold and 1.62 V, where the nfets barely conduct: 1.5 um gives
* about 16 kohm there against 0.4 Mohm for the old minimum gates
* lvt nfets at the pfets' length, 1 um wide so that their channel charge cancels the pfets'
xs1n inp gate_n gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p inp gate gp vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2n inn gate_n gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p inn gate gn vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs3n inn gate gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p inn gate_n gp vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs4n inp gate gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p inp gate_n gn vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* preamp bias
* about 280 kohm, 4 uA into the diode
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=300
* equal fingers keep the ratio at every corner, tail near 21 uA with 0.18 V across it
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamp
* 3 um2 a side sets most of the offset and keeps each gate node near 30 fF
xmpre1 casc_n gp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpre2 casc_p gn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascodes on vdd take the miller capacitance off the preamp gates and keep the latch's kick off x
xmcas1 pre_n vdd casc_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcas2 pre_p vdd casc_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 37 kohm, output pole near 0.45 ns and gain near 7 with 0.42 V drop
xrload1 vdd pre_n vss sky130_fd_pr__res_high_po w=0.35 l=40
xrload2 vdd pre_p vss sky130_fd_pr__res_high_po w=0.35 l=40

* strongarm latch
* minimum clock device, the tail only needs to be fast
xmclk sa_tail clk_e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um2, the latch offset is divided by the preamp gain
xmin1 sa_p pre_p sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2 sa_n pre_n sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short cross-coupled pair for fast regeneration
xmn1 la lb sa_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 lb la sa_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 la lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum reset devices, half a cycle to precharge
xmr1 la clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 lb clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 sa_p clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 sa_n clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch output buffers
* the nand inputs load la and lb unequally, by the sr state, which skewed the decision
* towards the previous bit, so each side sees one buffer input instead
xbufa la vss vss vdd vdd set_n sky130_fd_sc_hd__buf_1
xbufb lb vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_1

* sr latch and output
xsr1 set_n qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xsr2 reset_n q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
xout q phase vss vss vdd vdd bit sky130_fd_sc_hd__xor2_1

* estimated wire loads
* gate lines reach eight switches and clk_e spans latch and flops
cw_gate gate vss 3f
cw_gate_n gate_n vss 3f
cw_clk clk_e vss 4f
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_pre_p pre_p vss 3f
cw_pre_n pre_n vss 3f
cw_la la vss 2f
cw_lb lb vss 2f

.ends
