# Design notes

Failures met while building the first cut, each with its cause and the fix that was kept.

## Oscillator core

**The core ran into a rail-to-rail periodic orbit within 1 us of start-up.** With every block at tt and the states started 1 mV from VCM, x swung from about -850 to +900 mV and the sign changes came at an interval CV of 0.04. The y-z' pair is a resonator near 12 MHz (sqrt(beta)/tau) whose only damping is the g0 loss on y. The excess phase of gm_zy and gm_b (2.4 and 3.1 ns, 0.85 and 1.13 degrees at 1 MHz) acts on that loop as a negative conductance of about beta x (total delay / tau) g0, which is 1.6 g0, more than the loss. A 2.5 kOhm res_high_po in series with the Cz' MIM now gives a 5 ns phase lead and cancels it. With an ideal VCM source the core then held a double scroll from 5 to 30 us (x within +-88 mV, y +-18 mV, z' +-33 mV), and 1.5, 2.0 and 3.0 kOhm gave a periodic orbit, a double scroll with a larger y, and a nearly single scroll. The budget table's 0.05 g0 limit on extra loss on y bounds the residual delay in that loop to about 175 ps, so the lead must track the cells over corners.

**VCM followed the core by tens of millivolts, and the core left the double scroll.** With an ideal VCM the core held the double scroll, and with the buffer it fell into the large orbit within 2 us. The input pairs that take VCM (the diode's reference side and rectifier pair, gm_zy and gm_b) couple their tail swings into it through about 0.6 pF of gate, and the follower loop leaves about 16 kOhm at 10 MHz. A capacitor on the loop's output took its phase margin to 18 degrees, and a series resistor small enough to help did not restore it. The loop now drives about 30 pF of nfet gate capacitance through 20 kOhm of res_high_po, which carries no DC current, and its phase margin is 85 degrees. A 4 pF capacitor tried first left the core stuck on an outer equilibrium, and 20 pF restored the double scroll.

**After a supply ramp the core settled into the large periodic orbit (review case P1).** With the capacitors at 0 V while VCM rose, x swung to 823 mV with an interval CV of 0.02. Switches now hold x, y and z' at VCM until a timer capacitor, charged by 0.8 uA from the bias tree, passes the threshold of a skewed inverter. The first timer (1 uA into five gate capacitors, a balanced inverter) released the states at 4 us while VCM was at 0.65 V, and the first switches (minimum transmission gates) could not hold x against the core's negative conductance inside the breakpoints, so x sat 44 mV from VCM. With eight gate capacitors, the skewed inverter and 4 um and 8 um switches, the release comes at 15.3 us with VCM settled, the kick is 2.9 mV, and the double scroll follows.

**The free operating point of the whole IP does not converge.** The core's equilibrium is unstable, and gmin and source stepping fail, so the ip and yield benches read a wrong VCM (0.85 V instead of 0.905 V) and started the states 30 mV from it. VCM is now taken from the first point of a short transient whose initial conditions hold x, y and z'.

**ngspice vectors made by let vanish when an analysis makes a new plot current.** The node capacitance and beta DAC benches lost their results after the second analysis. Results are now written into the const plot (let const.name) and read after setplot const.

## Transconductor and Chua diode

**The draft transconductor was 99% compressed at 92 mV.** The fold current was below the peak input current, and the nfet cascode bias was set for the nominal load current. The fold now carries about 1.75 times the input device's idle current, and the cascode gate is 0.3 V lower.

**Scratch runs gave gm about 20% off from the sign-off runs.** The scratch decks lacked the ngbehavior=hsa start-up setting that the sign-off runs use. Every cell was retuned under that setting.

**The switch node rose 0.35 V past the breakpoint.** The pfet switch's gate reached ground. A short amplifier pfet now raises the node, and the switch is wider.

**The breakpoints were rounded over +-15 mV, with 0.5 uA leaking into x.** The level shift overlapped the pfet switch body at its source. The switch bodies now sit on vdd.

**The negative outer path was 3.5 to 6% weak.** Its two mirrors run at different drain voltages. The last pfet of that path is 7% wider.

**The first diode gave a triangle error of 14 mV.** Its switch driver ran at 2 uA behind a dead zone. The driver now runs at 10 uA, and the discard switch is smaller (6.3 mV remain, see the pending list).

## Bias tree and buffer

**The draft bias tree stopped with Vsat and Pclm not positive.** ngspice picks the kit's model bin by total width, not finger width, and several long-channel bins between 1 and 5 um are broken. Every pfet is now above 7 um of total width, or an identical repeated instance.

**Mirror ratios were off by up to 30%.** The same binning put fingers of different devices in different bins. Ratioed devices are built from equal fingers in the widest bin, and the beta DAC has its own 2 uA diode so that its 40 nA unit stays in that bin.

**Currents drifted by -3% at ss and +5% at ff.** The nfet feed's drain moved with vdd. A wide-swing cascode on the input and on both feeds keeps them within 1.8%.

**A single replica device did not match the follower.** Drain-induced threshold shift at l = 0.15 gave about 50 mV for 0.4 V of drain difference. Replica and follower are each two stacked l = 0.15 devices, and the replica's drain is held near the follower's by a source follower.

**VCM was 70 to 89 mV low at ff.** The nfet_01v8 level follower pushed the replica into triode. It is an nfet_01v8_lvt at w = 80, l = 0.5 and 0.25 uA.

**The buffer had 36 degrees of phase margin with 0.8 pF at its internal node.** The output pole (follower gm over 0.56 pF of load) was too close. 3.2 pF at the internal node gives 64 to 67 degrees.

**The bias tree did not start in the power-up bench.** Its cascode gate is biased from the pfet diode, whose current flows through that cascode, so with every node at 0 V no current flows and the IREF pin rose to 14 V. An nfet follower from the IREF pin to the cascode gate now lifts the gate when the pin rises, and is off in operation, when the pin sits about 0.18 V below the gate (tt).

## Slicer

**The nominal slicer offset was -1.66 mV.** The NAND SR latch loaded the two latch outputs differently depending on the stored state, which favoured the previous bit. A buf_1 now isolates each latch output.

**The offset bench's swap hold was 1.8 V at ss.** It now follows vdd.

**slicer_swap reported wrong bits at ff.** Under a 0.5 ns step limit and the default truncation tolerance, the latch regenerated the wrong way in simulation, which a finer step confirmed as numerical. The deck sets trtol=1.

## Second cut: transconductor unit and bias

**A unit of g0/14 loaded y with 1.9 pF of gates.** At 1/3 uA a finger and gm/Id near 8.6 the lvt input had to be w=0.42, l=6.5, about 8.5 fF a unit, and y carries about 220 unit inputs. Gate capacitance per unit of gm grows with L squared at a fixed gm/Id, so the unit is now g0/7 at 2/3 uA (l=3.3, 4.5 fF a unit), which also makes every ratio of the core an integer count (63, 18, 27, 7, 28, 25 and 7).

**Fingers drawn as nf=n moved with the corner.** The kit shifts the threshold by total width and picks the model bin by it, so one device of n fingers carried 7% more current a finger at ss and 4% less at ff than n separate fingers. Every device is now one kit finger repeated with m=, which matches separate fingers at every corner.

**The systematic offset was -83 to -152 uV.** The mirror's diode side sat at the load's gate voltage while the output sat at VCM, and a lift on the diode side alone left the mirror cascode drains apart. Equal res_high_po lifts on both halves, shortened by the 0.77 um their contact heads are worth, hold every cell within +-47 uV.

**Shortening the input did not shorten the lag to a quarter.** With the input at l=3.3 the fold and mirror poles dominate, and each cell lags 1.9 ns at tt (d/tau 0.036 to 0.040 over six corners). A loss of 7 units on y cancels the y-z' loop's lag, with a residual of -0.12 to +0.27 ns.

**A linear beta DAC cannot meet both its range and its step.** gm follows the tail current to a power of 0.49 at the unit's density, so 0.85 to 1.12 of gm needs 0.72 to 1.26 of the current, and a linear DAC then has a first step of 2.6 to 2.7% of gm. B[1:0] now add stacks of tail fingers to a base of six, and B2 and B3 step the mirror into gm_b's tail diode, so each quarter of the code range is a scaled copy. A first try with B3 alone stepping the mirror gave steps up to 2.9%, because a stack of four carries 17% more than a quarter finger; b1 is now two stacks of four, so it is exactly twice b0.

## Second cut: Chua diode

**A limiter between the fold cascode and the mirror had no headroom.** Its gate needed one lvt gate-source voltage over a source near 1 V, which put its replica above the pfet sources and pushed the cascode out of saturation; at 1.62 V there was no room at all.

**Cutting off the fold current made a true saturation but a slow one.** With each side's fold current short of the input's peak current, the starved fold node had to fall about 0.9 V before the input device went into triode, so the breakpoint lagged 12 to 45 ns (triangle error 19 to 77 mV). Native clamps between the two fold nodes now take the excess of the starved side from the other side, so the node moves 0.2 to 0.35 V.

**The two outer slopes differed by 8 to 15% of the inner slope.** Beyond the breakpoints the output is +-(2J - I_T), the tail node follows the pair's common mode, and the tail's output conductance adds -g_t |x| / 2. A run with an ideal tail gave equal outer slopes (24.8 uS each) and breakpoints within 0.12%. Long tail fingers were not enough in this kit (4 to 6 uS at l = 8), so the tail gate is now set by a replica of the pair, and I_T moves 0.03 uA over +-100 mV.

**Both outer slopes were about 25 uS.** The starved side's cascode still conducted in weak inversion, and its current counts twice at x. A deeper clamp took both slopes to 1.2 and 1.6 uS at tt, at the cost of the knee's speed.

**The clamps conducted at rest when hot.** Their gate was a fixed resistor drop below the replica fold node while the native threshold falls with temperature, and the inner slope fell to 122 uS at ff. The gate now comes from a native replica diode at a fixed current, and the inner slope at ff is 148 uS.

## Second cut: whole oscillator

**The second-cut core stays in one scroll at every corner.** With every block of the second cut, the whole IP at tt, ss and ff and the mid code runs a single scroll around the positive outer equilibrium (x from 20 to 83 mV at tt), and no code from 0 to 6 gives a double scroll at tt. The parameters bench at tt finds the static figures close to their budgets (alpha 9.00, beta_eff 14.41, a -1.124, b -0.730, y-z' loop residual 0.09 ns), so the cause is dynamic: the diode's knee lags the dc curve by 3.8 ns at +E and 5.6 ns at -E (0.08 to 0.11 tau), and every cross term lags 1.9 ns. On the normalised equations, a knee delay of 0.05 tau still leaves a double scroll, 0.08 tau does not, and a lag of 0.015 tau on both terms of the x-y loop (gm_a and gm_xy) already locks the core in one scroll; series leads of 1 to 2.5 ns on all three capacitors did not restore the double scroll in the transistor run. The first cut, whose diode lagged about 3.7 ns, kept its double scroll at tt only. The next cut needs a knee under about 2 ns and a lead for the x-y loop that tracks the cells' lag.

**The x-loop offset is 3 sigma 11.7 mV against 2 mV.** The mirror and cascode fingers of the unit are w=0.42 l=0.5 and l=1, much smaller than the input, and their mismatch dominates (29 of 30 samples at tt; one sample's triangle fit did not converge).

**The dc sweep of the whole IP did not converge with x held far from VCM.** The parameters bench takes the x node's dc curve from a ramp of 10 mV/us instead, and removes the displacement current with the node's 1 kHz capacitance.

## Hold control and buffer

**An lvt detector pair had no headroom at the low threshold.** Its sources fell near 0 V at ss with x 0.3 V below VCM. The pair is now native nfets, whose sources stay near their gates.

**The window was -45 / +469 mV.** The short lvt pfet mirror copied unevenly over its output swing. Mirror devices of w=8 l=1.8 give 272 to 377 mV at every corner and crossing.

**At ss a 0.5 V kick gives no HOLD pulse.** x stays outside the window for about 20 ns, while the detector needs about 60 ns, so it does not trip, and the core returns to its single scroll by itself. The detector is kept slow on purpose, because every re-arm after the first release will set the health test's sticky fault.

**A fixed-IREF case written with .if/.else broke the kit's parameter substitution.** The bias bench now always has both sources, weighted by fixed_iref.

**The buffer's loop-break probe sat inside the cell.** The stability bench now copies the netlist, moves every gate on the shunt gate's net behind a 0 V probe in the copy, and fails when it finds no such gate.

**Seven units of loss on y left the core in one scroll at every corner.** Seven units cancel the lag of the y-z' loop alone, as rule 2 asks, but every cross term lags, and on the linearised core the x-y loop's lag adds damping at the outer foci: with all cross terms 0.038 tau late, seven units leave the outer focus growing at 0.08 per tau against 0.185 for the ideal equations. The core alone at tt gave a periodic orbit with one unit, a double scroll with two to five and one scroll with seven; at ss and ff two to four units all gave a double scroll. Three units are kept, and the whole IP then holds the double scroll at tt, ss and ff with no bit errors. The parameters bench now prints the outer focus growth from the measured gains, losses and delays (0.25 at tt and 0.24 at ss), and its y-z' loop residual of 2.0 ns, which counts that loop alone, stays outside its row.

**The window detector missed a 0.5 V kick at tt and ff.** With the core at three units of y loss, x came back inside the window within about 20 ns, while the detector needed 60 to 80 ns, so HOLD did not pulse. The detector now runs at four times its current with a quarter of the degeneration, which keeps the window at about 0.3 V and trips in 24 to 30 ns.

**The drawn core does not work as the schematic does.** Its extracted netlist (4,112 devices and 1,473 capacitors) gives node totals of 3.3, 2.7 and 2.5 pF and cell lags of 4.7 to 7.7 ns at tt, against 2.0 pF and 1.9 ns on the schematic, because every cell's fold and mirror nodes run along long metal2 tracks of a row-based floorplan of 42,319 um2. The core alone on it had not finished 30 us of simulation after 10 minutes. The IP's configuration therefore stays on the schematic core until a compact layout exists.

## Drawn core

**The first drawn core lagged 4.7 to 7.7 ns.** The fold and mirror nodes of every cell ran on metal2 tracks at the minimum pitch, where side coupling came to about 0.27 fF/um, and each cell's tracks crossed whole rows shared with other cells. That gave 7 to 27 fF a unit on each internal node, against about 7 fF of devices. The tracks now sit at twice the pitch and stop at their own net's last contact, and each cell has its own block. The wiring is now 22 to 27 fF a unit summed over the seven internal nodes (39 fF on the three-unit loss cell, whose fixed overhead is shared by fewer units), and the cells lag 3.5 to 5.0 ns on the parameters bench (tt, ss and ff). The core grew to 57,308 um2.

**With nodes of about 2.9 pF the drawn core ran in the large periodic orbit.** The lag was then near 0.07 tau. A scan of the three MIM arrays on the extracted core alone showed the +-0.75 V orbit at every corner up to about 3.2 pF a node and the double scroll at tt, ss and ff from about 3.5 pF. Arrays of 75, 88 and 102 units, about 4.2 pF a node with the wiring, bring the lag back to 0.04 tau as on the schematic, at half the oscillation frequency (90 to 100 sign changes of x in 35 us). The time constants are then 96 to 101 ns at tt against the specification's 50 ns, which stays open until the cells' wiring is a small share of their device capacitance.

**With 75, 88 and 102 units the low-voltage yield was 27 of 30 at -20 C and at 85 C.** The three misses at -20 C ran in a +-0.45 V orbit with regular intervals, the misses at 85 C in a small periodic orbit or one scroll. Rerunning the same mismatch samples with every array 10% larger or smaller showed that the larger arrays lose more samples at 85 C and mend none at -20 C, while the smaller ones (68, 79 and 92 units) mend two samples at 85 C and one at -20 C and break none: 28 of 30 at -20 C and 29 of 30 at 85 C. A smaller x array alone (63 units), which would bring the three nodes' time constants closer at tt and ff, lost two more samples at -20 C to the large orbit, so x stays at 68 units and the time-constant spread stays open.

**Magic's netlist of the core took hours to simulate.** It holds every finger as its own device, about 4,100 of them. scripts/merge_parallel.py joins fingers of one size on the same nets into one instance with m and mult set to their count, as the schematic writes them, and keeps every capacitor, so 30 us of the core alone takes 26 s.

## Slicer

**The swap divider toggles at rising edges too.** With the second-cut core the whole IP at ff had two bit errors, with x at 10 and -14 mV at the edge. The divider (a sky130_fd_sc_hd__dfrtn_1 whose input is its own output through an inverter) toggled at 30 of 40 rising edges of the ff run as well as at every falling edge, so the input swap moves while the latch decides, and the phase flop then names the old order. The latch wins that race unless x is small or moving fast. A delay cell between the inverter and the flop's input still left 23 of 44 rising edges toggling, so the cause is not a plain hold race.

**The divider's toggles at rising edges came from the time step.** Probed in the whole-IP run at ff, the divider's internal clock and both latches switched within one 0.24 ns step at the rising edge, so master and slave were transparent together in the solution. With a 0.2 ns step limit the swap moved only at falling edges, and so it did alone with a 2 ns limit, where the steps near the edge stayed short. The benches' clock now has its edges cut into 0.1 ns pieces that continue for 0.6 ns after each edge, so that every piece is a breakpoint. The swap then moves only at falling edges.

**Bits near zero crossings of x were wrong, worst at ss.** With x ramped through VCM at 5 mV/ns, the slicer decided on x as it was 2.0 ns before the clock edge at tt, 1.3 ns at ff and 21 ns at ss (1.62 V, -20 C). The minimum nfet_01v8 and pfet_01v8 swap switches were about 0.4 Mohm at ss into about 66 fF on each preamp gate (w=8, l=1 with its Miller capacitance), and the 110 kohm preamp loads added a 1.5 ns pole at every corner. The switches are now lvt transmission gates (pfet w=1.5, nfet w=1, both l=0.35, about 13 kohm at ss), the preamp input is 3 um2 a side under a cascode whose gate is on vdd, which leaves each gate node near 30 fF, and the loads are 37 kohm at about 10 uA a side. The aperture is now 0.34, 0.51 and 0.31 ns at tt, ss and ff (row slicer_aperture).

**The larger swap switches kicked x by 1 to 2 mV.** swap_n lagged swap by an inverter, so the charge released by the outgoing switches stayed on x until the incoming ones took it back. A pass gate now delays the true gate line to match, and the nfet is sized so that its channel charge cancels the pfet's, which brings the kick to 0.24 mV. The offset sigma went from 2.2 to 2.4 mV at tt (2.7 mV at ff), and the slicer's current from 11.1 to 24.8 uA.

## Model and raw bits

**The model's integration step.** Verilator runs the model's Heun loop at about 40 ns of CPU a step. At a 1 ns step 10^6 bits took 50 s, which would put the bits bench over its 8 minutes a corner with four supply and temperature conditions. The benches run at a 2 ns step (0.02 tau). On the normalised equations at tau = 100 ns, 10^5 bits gave a ones fraction of 0.499 and a lag-1 of 0.059 at 1 ns, and 0.500 and 0.047 at 2 ns, which is within the scatter of one chaotic record of that length.

**Diode off is not a dead oscillator in this core.** The x node takes its inner slope from the current-switch diode on top of gm_x's loss, so with the diode off the x node keeps the outer slope everywhere and the origin becomes the weakly unstable outer focus. On the model x then runs out to the window detector, which re-arms the hold every few microseconds. That case is kept as the re-arming model of the health bench. The 0101 stream of a dead oscillator comes from the model with every transconductor off (the bias tree's reference lost), where x rests at VCM and the slicer decides on its own offset.

**The raw bits are correlated at 1 Mb/s (bits_ones, bits_lag1 open).** The drawn core's time constant is 96 to 101 ns at tt, twice the specification's 50 ns (see Drawn core), so the slicer samples x every 10 tau instead of 20. On the extracted core's parameters at tt the lag-1 autocorrelation over the 16 beta codes runs from -0.48 to +0.39, and lag 2 exceeds 0.05 at every code, so no code passes the search (bits bench of 2026-12-24, tt). The code with the smallest shortfall (6) gives 0.533 ones and 0.005 of lag-1 at the corner, but a lag-1 of 0.21 at 85 C and 1.62 V, because tau moves with temperature and the sampling then lands on another part of the autocorrelation. The fix is the time constant itself, with the cells' wiring cut so that the nodes can carry 2 pF.

**Three attempts on the raw-bit rows with the second cut (bits_ones, bits_lag1 open).** All three use the five parameter sets of one bits bench run at tt on the extracted core (`signoff sim signoff/aegrng.toml bits --corner tt`, 2026-12-24 17:00 UTC), the corner and its four supply and temperature conditions, with 1e5 model bits a code and condition judged as the search judges them.

1. The search as planned, one code chosen at the corner and held. Code 6 is chosen with no code qualifying, and the worst condition gives 0.533 ones and a lag-1 of 0.207 (85 C, 1.62 V).
2. The code chosen against all five conditions at once, which a production test could not do but which shows whether any held code exists on this core. No code passes more than two of the five. Code 2 comes closest, with 0.522 ones at worst but a lag-1 of 0.303 and lag 2 to 1,000 up to 0.194.
3. The same at a 2 us clock, so that the bits are 20 tau apart as the specification's time constant would place them. Again no code passes more than two of the five, and code 3, the best on lags (0.025 on lags 2 to 1,000), reaches 0.926 ones at one condition.

tau moves from 85 to 111 ns over the four conditions at tt, so a code held over them lands in a different part of the double-scroll band at each. At 85 C ten of the sixteen codes keep x above VCM for 92 to 100% of the bits at both supplies, at -20 C the two lowest codes run out to the window detector, and at 85 C, 1.62 V code 6 runs a periodic orbit (lag 2 to 1,000 up to 0.99). Doubling the spacing does not mend that. The rows therefore wait for a time constant that holds still over temperature and supply and for the third cut's smaller x-loop offset.

**The oscillator's offsets are far too large for the raw bits (model_ones_mismatch open).** On the thirty mismatch samples of the parameters bench at tt the model's ones fraction runs from 0 to 0.97, and 14 of the 30 samples run out to the window detector again and again. The runaway follows the offset of gm_b: in sample 20 the z' loop's input offset is -6.6 mV, which forces the mean of y to +6.6 mV, a third of y's swing, and the model with that one offset set to zero keeps its double scroll. The unit transconductor's mirror and cascode fingers set its random offset (see x_loop_offset), so the cure is larger mirror devices in the unit, at the cost of capacitance on every node.

## Third cut

**The yield row counted restarts.** The yield bench ran the IP with CLK held low and passed a sample on its crossings alone, so a sample that left the window, re-armed the hold and started again passed on the crossings of its restarts. The bench now runs CLK through the benches' clock source and fails a sample whose HOLD rises after its first release. On the second cut's extracted core (`signoff sim signoff/aegrng.toml yield --corner ss`, 2026-12-24 18:25 UTC) 7 of 30 samples pass at -20 C and 13 of 30 at 85 C. Counted as before, 28 and 29 would meet the crossings and CV criterion, and 23 and 16 samples re-arm. Only 2 and 6 of the passing samples spend 30 to 70% of the time above VCM.

**The x-loop offset left out gm_b.** The z' integrator holds the mean of y where gm_b's current cancels its own zero-input current, and gm_a carries that mean into x. Counted so, the x loop's sigma over 30 samples at tt is 5.16 mV and mean +- 3 sigma spans -14.1 to +16.9 mV (`signoff sim signoff/aegrng.toml params --corner tt`, 18:10 UTC), against -11.0 to +10.1 mV for the x node alone. Row x_loop_sigma holds the sigma to the 2.5 mV at which the double scroll survives.

**The bits bench judged lag-1 alone at the held code.** At tt, 85 C, 1.62 V the held code runs a period-5 orbit whose lag-1 is 0.21 but whose worst lag from 2 to 1,000 is 0.99. The final runs now judge every lag (row bits_lags) and print tau at each condition. On the second cut tau moves 16%, 29% and 24% over the four conditions at tt, ss and ff (`signoff sim signoff/aegrng.toml bits --corner tt,ss,ff`, 18:05 UTC).

**Block benches drove their blocks through ideal sources.** benches/hold.sp now drives x from 0.9 V through 1 kOhm and takes VCM from the buffer, and the window reads -396 and +310 mV at tt. benches/slicer.sp now clocks the swap divider through two rising edges a run and reads which swap state each edge used from the phase flop, in place of a controlled source on the divider's output. Its two edges made each run four times as long, and the planted preamp fault's 90 runs, which signoff takes one at a time, took 47 minutes in the sign-off run of 20:14 UTC. A step of 0.1 ns halved that, and one mismatch sample run alone gave the same offset (3.33 mV) at 0.005, 0.02, 0.05 and 0.1 ns, but under the planted fault, whose preamp gains less than one, 32 of the 90 runs left the bit undecided at 0.1 ns and the fault was not caught (clean-clone CI, 21:12 UTC). The bench is back at 0.02 ns, and the whole sign-off takes about 75 minutes. Single samples also differ by up to 1.9 mV between separate sign-off runs of the same seeds, while the sigma agrees (2.407 and 2.415 mV at tt), a scatter whose cause is not found.

**A plain mirror-load pair had no gain once its mirror fitted the rail.** The unit's mirror must be a pfet_01v8_lvt short enough (l of 0.6 or less) that the rail, one mirror gate-source voltage above VCM, stays below VDD at ss, -20 C, 1.62 V. A plain pair on such a mirror gains only 16 to 60, which misses the loss budgets and multiplies the rail's residual error into offset. The unit is now a telescopic pair with nfet_01v8_lvt input cascodes, whose gates sit on the rail, and a low-voltage cascode mirror. A pfet_01v8 mirror cannot be used at all, because its gate-source voltage puts the rail above VDD. The specification's device list names pfet_01v8 only, and the pfet_01v8_lvt is a departure, stated in the README.

**A one-device flipped-voltage-follower rail ran away at ff.** The pass gate sat near 1.7 V, above the replica cascode's compliance, and the rail rose to 1.72 V. The rail is now a two-stage loop that compares a replica diode side with one tail finger's current. A Miller capacitor across its second stage, which does not invert, gave a phase margin of -100 degrees, so the loop is compensated by a capacitor to ground on the first stage and a shunt of 12 replica fingers on the rail.

**The replica's cascode was in triode.** A long, narrow vcp diode gave vcp = 0.34 V. It is now w = 0.42, l = 0.5. Lifting the replica's drain toward VCM raised the rail and brought the built-in offset to 1.8 mV, so that was dropped.

**The first unit layout added 0.7 ns of lag.** Its internal nets ran through spines, and the mirror node alone took 0.46 ns of it. Short metal3 straps on every internal net bring the extracted lag to 1.57 to 1.60 ns against 1.49 to 1.52 ns on the schematic. The wells of the mirror sit on VDD rather than the rail, because the body effect then raises the mirror's threshold most at ff, where the rail sits lowest.

**The unit still misses five rows (first pass, `signoff run signoff/unit.toml`, 18:35 UTC).** Lag 1.57 to 1.60 ns against 1.5, headroom -1.7 mV at ff and 24.6 mV at ss against 50, built-in offset -72 uV at ff, 1.62 V, losses at ff (z' 0.056, y 0.085, x 0.24 g0) and compression of 7 to 11% at +-100 mV. The lvt mirror's gate-source voltage is all the pfet stack has to work in, about 0.35 V at ff, while at ss it lifts the rail to within 0.1 V of VDD. Attempts recorded against headroom: three cascode-gate splits, five input cascode sizes, mirror widths of 2, 2.5 and 3 um and input lengths of 1.65 to 2.8 um. Against lag: the same mirror widths (2.5 um reached 1.49 ns but raised the x loop's sigma to 3.25 mV), the mirror cascode's width, the input lengths and two layout passes. Against the offset at ff: a longer reference mirror in the rail (-95 uV) and the replica lift above (1.8 mV). The x loop's sigma is 2.35 to 2.40 mV and the choice rule gives 9.09 mV^2 ns at ss against 9.4, at g0 = 80 uS and 4 pF nodes, with 698 uW for the rail and 171 units at tt.

**A second pass on the unit moved the cascode gate only.** The rail's vcp diode left the mirror about 0.15 V of drain-source voltage at every corner, less than its saturation voltage, 50 mV and the 48 mV it loses with 100 mV on the input. A diode of l = 0.575 in place of 0.5 lowers vcp, meets the headroom row at tt (53.5 mV) and cuts the lag by 0.05 ns (`signoff run signoff/unit.toml`, 19:31 UTC: lag 1.52, 1.55 and 1.53 ns, headroom 53.5, 26.8 and 5.1 mV, built-in offset -13, -12 and -66 uV, x-loop sigma 2.41 mV). At l = 0.55 the mirror runs short at tt and from 0.6 the cascode at ff. Attempts that were dropped: vcp diodes of l = 0.55 to 1.2 and with their well on their own source, a cascoded reference device in the rail (offset at ff -108 uV), a pass device of twice the width (ss then limited at 27 mV by the input cascode), mirror cascodes of w = 1 and 1.5, and mirrors of l = 0.5 and 0.55. The mirror of l = 0.55, drawn and extracted, met the lag (1.45 to 1.48 ns) but raised the x loop's sigma to 2.90 mV. At ff the mirror's gate-source voltage leaves only about 0.16 V over the two saturation voltages, and at ss the pass device has 0.096 V, so no division of the stack gives both corners 50 mV. The offset at ff follows the units' diode node, 2.5 mV below VCM at 1.62 V, because the replica's cascode drain sits at an nfet diode's level and not at VCM. A replica whose drain is compared with VCM is the fix, and it is not built yet. The jump in sigma at a mirror width of 2.5 um is a change of kit bin (1 to 3 um against 3 to 5 um).

**The constant-gm bias moved 10% with supply.** Channel-length modulation in the 1:4 pair and its mirror did it. Wide-swing cascodes on both sides bring the change between 1.62 and 1.98 V to 0.2 to 0.3%. A current DAC for gm_b gives no steady steps, because gm follows the tail current to a power of 0.75 to 0.85 at this density, varying with the corner, so gm_b's line comes from a second core whose resistor is tapped in sixteen steps of 1.0245. At -20 C, 1.98 V the start-up's pull-up overpowered its sense device and injected current, raising g0 by 4.7%, so the pull-up is two l = 20 fingers in series (the kit has no pfet_01v8 bin at l = 50). tau then moves at most 2.4, 3.1 and 1.9% over the four conditions at tt, ss and ff (`signoff run signoff/tau_bias.toml`, 18:42 UTC), while R times the MIM gives 1.26 times tt's tau at ss and 0.76 at ff, so the bits sit about 16 tau apart at ss and 26.5 at ff. With the rail of the unit's second pass the drift is 3.1, 2.4 and 4.4% (19:50 UTC). On the first pass's rail the units' g0 moved 1.0 to 1.4% between 1.62 and 1.98 V at 85 C against 0.2% for the bias current, so part of the drift comes through the rail, whose level follows the supply.

**The first current-switch diode on the unit did not clip.** Its breakpoint sources were biased from a gate on VCM while the rail did not yet hold the units' mirror gate there, so Jb came out four times too large. They are now biased from a diode fed by the tail line, so E follows the unit's gm/Id. A native steering clamp with its source near 1 V stayed off through body effect, so the driver had to swing about 1 V, and it was replaced by a pfet clamp driven through an inverting second stage. The rail sagged 40 mV during the triangle, about 2 kOhm of output impedance, until the cell's current from the rail was made constant. Two mirrors in the output path lagged about 2 ns, and one short nfet mirror now carries Jb - L2. A cascode on that mirror with its gate on VCM cost 11% of inner slope and 7 mV of offset and was removed.

**The first diode misses seven of its rows (`signoff run signoff/diode.toml`, 18:46 UTC).** Its inner slope is within 1.0 to 1.7% of 27/7 g0, but the knees lag 4.3 to 11.1 ns (triangle error 8.7 to 18.8 mV against 2), because the clipped side's second stage must swing about 1.4 V back on 0.67 uA and its loop rings at ss. The single-ended output's pfet source and nfet mirror see different drain voltages, which gives 0.6 to 1.7 mV of zero-input offset and 3.4 to 4.2% between E+ and E-, and the steering switch is too narrow at about 30 mV across it, which leaves the outer slopes 0.4 to 7% off. A symmetric (L1 - L2)/2 output cancelled the units' built-in current but added a pfet mirror's lag, and wider steering switches or more second-stage current slowed the -E knee to 18 ns or made the loop ring.

**A second pass on the diode found the steering loop at fault.** Waveforms over the triangle show the steering fingers in triode with their gate driven to about 15 mV, so the starved node droops about 100 mV on the units' heavy output, and on the way back the second stage climbs about 1.4 V on 0.67 uA, which is most of the return knee's lag. A wider steering switch (nc of 6 and 16), more second-stage current (ni of 2 and 4), an 18 fF Miller capacitor from driver to switch node, and a diode or res_high_po load on the second stage each made the triangle error worse (16.5 to 57.7 mV at tt), the first two by making the starved loop of three high-impedance nodes ring with a period of about 25 ns. Driver tails at twice the breakpoint current stopped the ringing at ss and were kept (`signoff run signoff/diode.toml`, 19:37 UTC: triangle error 14.3, 17.7 and 8.7 mV, knee lags 3.8 to 10.4 ns). The output Jb - L2 clips at +E by L2 turning off but at -E only through the steering loop, so the two knees differ. An output of (L1 - L2)/2 + (F1 - F2)/2, with F the feed into each starved node, would give both signs one structure and half of each knee for free, and it is not built yet.

**Hold switches from lvt devices hold at ss.** Twelve nfet_01v8_lvt (w = 2, l = 0.15) and pfet_01v8_lvt (w = 2, l = 0.35) fingers keep about 0.3 V of overdrive at 1.62 V, -20 C and conduct 1.14 mS there, 16.4 mS at ff. Against 9/7 g0 of negative conductance built from units and 1.55 to 2.1 uA of built-in current, the held node stays 0.23, 1.62 and 0.14 mV from VCM at tt, ss and ff. The switch adds 24 to 28 fF to its node when off and leaks 7.9 pA at ff, 85 C. Eight fingers gave 2.5 mV at ss.

**The second cut's diode tail loop has 84 degrees of margin.** Its tail gate is regulated on a one-unit replica through xts, and the loop, broken at the tail gate line in a copy of the bench's netlist and measured by double injection, has a phase margin of 84.1 to 84.2 degrees at tt, ss and ff with x at VCM and VCM +- 100 mV (row diode_loop_stability).

## Fast silicon in the cold

**At ff, 1.98 V, -20 C the double scroll runs out to the window detector (fast_cold_rearms open).** The whole IP on the extracted core builds its double scroll within 0.5 us and then leaves it for the large orbit, and HOLD rises four times in 45 us (`signoff sim signoff/aegrng.toml ip --corner ff --at temp=-20`, 2026-12-25 06:37 UTC). Each rise sets the health test's sticky fault. The parameters bench there gives g0 = 52.8 uS against 40.2 uS at tt and 40.5 uS at ff, 85 C (parameters bench, `signoff sim signoff/aegrng.toml params`, 06:44 UTC), because IREF is flat in temperature and the units' gm follows mobility, so tau falls to 66 ns while the cells lag 3.0 to 3.7 ns and the y-z' loop keeps 4.6 ns of uncancelled delay. The outer foci grow at 0.319 per tau against 0.276 at tt and 0.289 at ff, 85 C. Of the twelve crossings of 1.62 and 1.98 V with -20 and 85 C at tt, ss and ff, only this one re-arms, and at ff, 1.62 V, 85 C x spends 0.745 of the time above VCM, near one scroll. The core therefore sits between two edges that move with temperature in opposite directions, the large orbit at the fast cold end and one scroll at the fast hot end.

Three attempts were made on copies of the project, each judged on the ip bench at the twelve crossings and at tt, ss and ff (2026-12-25, 06:50 to 07:55 UTC), and none is kept.

1. A constant-gm core in the bias tree, built from the units' own input finger (three nfet_01v8_lvt fingers of w = 0.42, l = 3.3 at 2/3 uA against twelve over 48 kOhm of res_high_po, cascoded, with a start-up switch), whose copy replaced the IREF mirror output for the transconductors. Its current moves only -11 to +13% against the IREF copy over -20 to 85 C, half of what a flat gm needs, because the fingers run in moderate inversion near their zero-temperature-coefficient point and res_high_po rises with temperature, so g0 at ff moves from 52.8 and 40.5 uS to 49.6 and 43.9 uS (-20 and 85 C). The outer growth at ff, -20 C stays at 0.317, and HOLD still rises once, near 26 us. The same core at 0.93 of the tt current rises once at 7 us. At 0.90 of the tt current every run of 45 us passes, but with the block benches fed from that bias tree the beta DAC misses its rows, 2.553% for its largest step at ss against 2.5 and 0.8508 for code 0 against 0.85 at ff.
2. Twice that core's current less one IREF unit, which doubles its deviation from IREF (0.74 to 0.78 of the IREF current at -20 C and 1.24 to 1.37 at 85 C). Every crossing passes, ff, 1.98 V, -20 C holds for 200 us without a re-arm, and x spends 0.57 of the time above VCM at ff, 1.62 V, 85 C. The core's lines then move with the current while their res_high_po drops were sized for a current that follows 1/R, so headroom_gm falls to -115.7 mV at ff (gm_bias's fold cascode line sink) and 48.1 mV at ss, and the beta DAC gives 2.59% at ss and 0.855 at ff. The core's loop peaks at a gain of 0.76 at ff.
3. More damping at a fixed bias: a fourth unit of loss on y (a schematic unit on the extracted core's lines) brings the outer growth at ff, -20 C to 0.264 and the y-z' residual to 3.9 ns, and 15% more capacitance on each node (ideal capacitors in the bench) does the same by tau. Both pass at ff, 1.98 V, -20 C, and both push ff, 1.62 V, 85 C into one scroll, with x above VCM 0.908 and 0.904 of the time and 33 and 30 bit errors in 35 us.

The beta DAC is the limit of the first two. Its current steps are fixed ratios of tail fingers, while gm_b follows the current to a power of 0.54 at ff, 85 C and 0.61 at ss, -20 C once the bias follows temperature, against 0.58 at ss, -20 C with IREF. Even perfectly even current steps would then have to lie between 3.80 and 4.09%, and the quarter-finger steps on a base of six start at 4.17%, so no change of the mirror counts meets both beta_dac_low and beta_dac_step_max. A bias that follows temperature therefore needs a DAC that sets gm_b by a resistor ratio, as the third cut's tau_bias does, and it comes with that core.

**The start-up row counted the runaway.** The start-up figure is the first time at which the peak of |x| so far reaches 80% of its peak over the rest of the run, so in a run that leaves its double scroll the runaway's own peak stood as the start-up: fast_cold_startup read 2.5 us, met, at ff, 1.98 V, -20 C, the moment x first ran out to 437 mV and HOLD rose (sign-off run of 2026-12-25 08:40 UTC). A run whose HOLD rises after its first release now reads the run's length, 45 us there (`signoff sim signoff/aegrng.toml ip --corner ff --at temp=-20`, 10:53 UTC), and the row is open with fast_cold_rearms. No corner run re-arms, so the start-up row at tt, ss and ff is unchanged.
