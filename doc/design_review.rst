Design review
=============

The cases below are those of the plan's design review: the faults found in the plan with their
fixes, the cases P1 to P5 of its second reading, R12 to R18 from the review of the first cut
(its netlists, its sign-off run and its waveforms), R19 to R23 from the review of the
revised plan, R24 to R33 from the review of the drawn core, R34 to R38 from the review of
the third-cut plan, R39 from a reading of the documents against the runs and R40 from the
whole IP at fast, cold and high supply. Each entry names the configuration row or run that
now covers it. Rows are in the project's sign-off configuration; a row marked pending is
printed by CI until it is met.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A mirror-loaded transconductor at 1.62 V, -20 C leaves its input device with about
       10 mV of VDS, and its built-in offset (VCM minus the diode node over a 42 dB gain) is
       2 mV in every node, which moves the ones fraction to 0.19.
     - blocking
     - Folded transconductor with an nfet wide-swing cascode mirror whose diode side sits
       at the output level, 60 dB or more, systematic offset under 50 uV.
     - rows headroom_gm and headroom_diode (least VDS - VDSAT at x = VCM +- 2.5 E), row
       gm_zero_input (output current at zero input over gm)
   * - R2
     - A flipped voltage follower shifts VCM by a gate-source voltage (0.27 V or 2 V), a
       replica stacked on 0.9 V needs more than 1.62 V, and the bare loop has under 15 degrees
       of phase margin with the VCM load.
     - blocking
     - Short pfet follower with an nfet shunt, its gate from a replica hung under the
       res_high_po node so that VCM = IREF x R, and a compensated internal node.
     - rows vcm_error and vcm_level, row buffer_stability (loop broken at the internal node)
   * - R3
     - Input devices of 45 um2 put 20 to 25% of C on x and 5% on z'; time-constant scalings
       of (1.15, 1.10, 1.05) kill the double scroll at the mid code.
     - blocking
     - Each MIM is sized so that its node total (MIM, gates, junctions, wires) is 2 pF.
     - row node_time_constants (spread of tau_x, tau_y, tau_z'), then low_voltage_yield
   * - R4
     - A common-gate current switch swings its node across Vtn + abs(Vtp), so the outer
       slope engages 19 ns late and about 0.6 E of charge is lost at each outward crossing.
     - blocking
     - Switch gates driven by an inverting gain stage with a level shift between the nfet
       and pfet gates, dead zone under 0.1 V.
     - row diode_dynamic (triangle at 1.7 mV/ns, both ways, against the DC sweep)
   * - R5
     - A divider on the rising edge races the latch and can invert BIT; XOR fed from the
       falling-edge state inverts BIT in the second half of each cycle.
     - blocking
     - Swap toggles on the falling edge; XOR takes the swap state from a rising-edge flop.
     - rows function_tt and function (bit_errors read 5 ns after the edge and 10 ns before
       the next), row slicer_swap (+-10 mV held across eight swaps)
   * - R6
     - A bare latch sized for 2 mV of offset kicks about 17 fC, 8 mV on 2 pF, at each edge.
     - margin
     - Preamp between the swap and the latch, kick at most 1 mV.
     - row slicer_kickback (x on a 2 pF node fed through 1 MOhm)
   * - R7
     - With the swap running, a slow ramp crosses +Vos and -Vos on alternate clocks, so a
       7 mV latch would pass a 5 mV row.
     - margin
     - The offset bench holds the swap in each state and reports (T0 - T1)/2.
     - row slicer_offset, and the planted fault preamp_load_too_small. A fixed skew in the
       latch pair moves the mean of the 30 samples but not their sigma, which the row
       judges, so the planted slip is preamp loads drawn ten times too short, which leaves
       the latch offset undivided.
   * - R8
     - A plain pair at 0.2 V of overdrive is 5% compressed at 73 mV, while the x-facing cells
       see 100 to 120 mV.
     - margin
     - gm_a and the diode's linear stage are the same unit cell at the same density, so the
       net outer conductance on x (2.57 g0) tracks.
     - row x_net_conductance (within 10% out to 2.3 E)
   * - R9
     - At a gm/Id near 10, gm follows the tail current to the power 0.6, so the 16 codes give
       beta from 12.86 to 15.46, not 12 to 16.3.
     - margin
     - gm_b keeps the unit's density at the mid code. Its tail line comes from a current DAC
       whose mirror is stepped by B2 and B3, so the four quarters of the code range are scaled
       copies and every step stays within 1 to 2.5% of gm (see R19).
     - rows beta_dac_low, beta_dac_high, beta_dac_monotonic, beta_dac_step_min and
       beta_dac_step_max
   * - R10
     - The plan's cell table gave the diode a negative entry, which under I = gm (In+ - In-)
       is a positive conductance, and nothing would oscillate.
     - cosmetic
     - The table gives +72/7 g0 inside and +45/7 g0 outside, current into x. The second cut
       splits that into a loss of 18/7 g0 (gm_x) and the clipped term +27/7 g0 sat(x, E).
     - rows diode_inner_slope, diode_outer_pos and diode_outer_neg, and the x node's a and b
       (rows params_a and params_b)
   * - R11
     - On the normalised model, 0.2 mV of x-loop offset moves the ones fraction to 0.53, and
       the lag-1 autocorrelation lies between -0.1 and +0.27 across the beta band.
     - blocking (raw bits)
     - Systematic x-loop offset under 50 uV, breakpoints equal within 0.1%, a beta search at
       each corner on the model, and the ones fraction over 30 mismatch samples in the datasheet.
     - rows diode_breakpoint_symmetry and gm_zero_input, the bits bench's search (rows
       bits_ones and bits_lag1, pending) and row model_ones_mismatch (pending)
   * - R12
     - The core's damping near 10 MHz was trimmed at tt. Cells lagged by 2.2 to 3.4 ns, and
       gm_a's x input and the diode's linear stage cancelled to 9/7 g0, so their delay
       difference became capacitance on x (tau spread 5.3% at ss). At ss, -20 C the core stayed
       in one scroll.
     - blocking
     - Rule 1: every linear term and the diode's V-I stage are counts of one unit of g0/7
       (nfet_01v8_lvt w=0.42 l=3.3 at 2/3 uA) on one set of bias lines, and the x node takes
       9 g0 from y, a loss of 18/7 g0 and the clipped term, with no large cancelling pair.
     - rows params_alpha, params_beta, params_a, params_b, node_time_constants, then
       low_voltage_yield
   * - R13
     - The res_high_po lead on Cz' (4.7 to 5.2 ns) did not track the lag of gm_zy and gm_b
       (5.6 to 6.0 ns), and no fixed length served the three corners.
     - blocking
     - Rule 2: the lead is gone. Every cell's lag scales with tau (d / tau from 0.036 to 0.040
       over six corners), and a loss on y made of the same unit (gm_yc) takes out the loop's
       negative damping. Seven units would cancel the y-z' loop's lag alone, but the x-y loop's
       lag adds damping at the outer foci, so three units are used (the double scroll holds at
       tt, ss and ff from two to four). On the drawn core the cells lag 3.5 to 5.0 ns, and
       the nodes are topped up to about 3.9 pF so that the lag stays near 0.04 tau.
     - row params_loop_delay (pending: its figure counts the y-z' loop alone) and the figure
       params.outer_growth at every corner; the crossings record
   * - R14
     - x spent 68% of the run above VCM at tt, 97% at ff and 100% at ss, while the ideal
       equations give 47%; the diode's two outer paths differed in structure.
     - blocking (raw bits)
     - Rules 1 to 3, both outer paths of one structure.
     - x_positive_fraction printed by the ip and yield benches, and 200 us runs at each corner
       recorded in the long-runs record (make long)
   * - R15
     - A supply dip or a kick after start-up can leave the core in the large periodic orbit
       for good.
     - margin
     - A window detector on x (-0.44 to -0.38 V and +0.26 to +0.36 V over corners) trips within
       30 ns and re-arms the hold for 2.3 to 4.2 us.
     - rows kick_recovery and kick_hold_pulses (0.5 V kick through a MIM), and the hold
       bench's window and timing figures
   * - R16
     - vcm_buffer held the stability bench's 0 V probe, an ideal element in a product cell.
     - cosmetic
     - The probe is gone; the stability bench splits the net in its own copy of the netlist.
     - row buffer_stability (command bench), and scripts/test_buffer_stability.py
   * - R17
     - The ones fraction against an input shift of f(x) falls off a cliff between 2.25 and
       2.5 mV.
     - blocking (raw bits)
     - x-loop offset budget of 3 sigma at most 2 mV as an input shift of f(x).
     - row x_loop_offset (30 samples, 3 sigma, tt), then row model_ones_mismatch, the model's
       ones fraction on each of the 30 samples (both pending)
   * - R18
     - The first cut drew 1.012 mW against 1.1 mW, with no room for rule 1.
     - margin
     - Rule 4's x node: 171 units of g0/7 in all.
     - row power
   * - R19
     - At the unit's density gm follows the tail current to the power 0.49 to 0.58, so a DAC
       over 0.84 to 1.14 of the current gives only 0.90 to 1.08 of gm, and no linear DAC meets
       both the range and the 2.5% step.
     - blocking (DAC rows)
     - The unit's density at the mid code; B[1:0] add stacks of tail fingers to a base of six,
       B2 and B3 step the mirror into gm_b's tail diode (34 in, 33 + 6 + 13 + 2 out).
     - rows beta_dac_low, beta_dac_high, beta_dac_monotonic, beta_dac_step_min and
       beta_dac_step_max at every corner
   * - R20
     - A core that cycles between hold and release gives 0101... while held, which passes
       both health tests.
     - blocking (health test)
     - HOLD leaves the IP as a pin, high while the states are held.
     - row kick_hold_pulses, and row health_bench, whose re-arming model (diode off, so x runs
       out to the window detector) must raise FAULT at the first re-arm
   * - R21
     - A 1% symmetry allowance moves the time above zero to about 0.51.
     - margin
     - E+ and E- within 0.1%, outer conductances within 0.5%, statically and dynamically.
     - rows diode_breakpoint_symmetry, diode_outer_symmetry, params_breakpoints and
       params_outer, and the triangle row diode_dynamic
   * - R22
     - A symmetric +-0.35 ns residual allows too much lead.
     - margin
     - Residual between 0.175 ns of lead and 0.35 ns of lag.
     - row params_loop_delay
   * - R23
     - The offset conversion was stated without its region.
     - cosmetic
     - The parameters bench converts a current error into x by 72/7 g0, valid inside the
       breakpoints, and says so.
     - row x_loop_offset, and row model_ones_mismatch as the final judge (both pending)
   * - R24
     - The yield bench ran the IP with the hold control active and no clock, and passed a
       sample on six crossings and a CV of 0.3. At ss, -20 C, 17 of the 28 passing samples of
       the drawn core had left the window and re-armed the hold, and every restart added
       crossings, while each re-arm sets the health test's sticky fault.
     - blocking
     - A sample passes only when the criterion holds and HOLD does not rise after its first
       release. The bench runs CLK through the benches' clock source and prints each sample's
       time above VCM.
     - row low_voltage_yield, now counted without restarts (pending for the third cut)
   * - R25
     - The hold switches conduct 6 to 14 uS at ss, 1.62 V, -20 C against the x node's inner
       slope of +44.5 uS, so held x sits 38 to 64 mV off VCM and is released 46 mV off after a
       kick.
     - blocking
     - Hold switches from a device whose conductance holds at 1.62 V, -20 C, sized against the
       inner slope and the node's built-in current (rule 9).
     - row hold_error on the hold switch's own bench (met at tt, ss and ff); row release_error
       on the kick bench comes with the third-cut core
   * - R26
     - The drawn cells lag 3.5 to 5.0 ns and the nodes carry 3.9 pF, so tau is 96 to 101 ns at
       tt and the bits are 10 tau apart.
     - blocking (raw bits)
     - A unit with fewer internal nodes, drawn as abutted fingers, lagging at most 0.03 tau
       after extraction (rule 5).
     - row unit_lag on the drawn unit (pending); row tau_tt on the third-cut core
   * - R27
     - tau follows temperature at a fixed process (85 to 111 ns at tt), so a code held over
       temperature and supply lands on another part of the band. The model at tt, 85 C, 1.62 V
       runs a period-5 limit cycle.
     - blocking (raw bits)
     - A bias that sets g0 so that tau holds within 5% over temperature and supply at each
       process corner (rule 7).
     - row tau_drift on the bias's own bench (met at tt, ss and ff); bits.tau_drift_pct printed
       by the bits bench, its row with the third-cut core
   * - R28
     - x_loop_offset counted the x node's current error alone and read 3.7 mV sigma, while
       gm_b's input offset forces the mean of y and brings the x loop to 7 to 9 mV sigma, past
       the 8 mV at which the double scroll runs away.
     - blocking
     - The figure counts gm_b's input offset through the mean of y at full weight, and the x
       loop's sigma is held to 2.5 mV (rule 6).
     - rows x_loop_offset (3 sigma, limit unchanged) and x_loop_sigma (sigma at most 2.5 mV),
       both pending on the second cut
   * - R29
     - The final runs at the held code judged the ones fraction and lag-1 only, so the period-5
       limit cycle at tt, 85 C, 1.62 V passed them and both health tests.
     - margin (raw bits)
     - The final runs judge every lag from 2 to 1,000 at each condition, as the search does. A
       health test for periodic streams is beyond the specification.
     - row bits_lags (worst over the corner and its four conditions)
   * - R30
     - The ones fraction over mismatch needs about 0.7 mV of x-loop sigma, which at the input
       pair's offset-lag product of about 18.5 mV^2 ns costs five times the gm, capacitance and
       current, 2 mW or more.
     - out of reach
     - None within the specification, which excludes an offset trim. The row stays, printed as
       unmet with its best figure and this analysis.
     - row model_ones_mismatch (pending) and the datasheet's distribution
   * - R31
     - benches/hold.sp drove x and VCM with controlled sources, benches/slicer.sp forced the
       divider's state inside the slicer with one, and benches/yield.sp held CLK low.
     - margin
     - x is driven through 1 kOhm and VCM comes from the buffer. The slicer's swap is set by
       clocking its divider, and the phase flop names the state each edge used. The yield bench
       runs CLK.
     - the hold, slicer and yield benches, rerun (row slicer_offset)
   * - R32
     - Odd unit counts are not common-centroid (gm_yc reads ABBAAB, gm_xy is off by a seventh
       of a pitch) and the dummies are separate islands.
     - margin
     - Common-centroid placement for odd counts, or even counts, with dummies abutted to the
       rows.
     - LVS and unit_x_loop_offset on the drawn unit, whose two-finger devices are common-
       centroid in one unit; the third-cut core's LVS and x-loop offset
   * - R33
     - The diode's tail regulation is a feedback loop with no stability row, and a constant-gm
       bias is a self-biased block.
     - blocking (specification)
     - A loop-break bench for every feedback loop and a start-up bench for every self-biased
       block.
     - rows diode_loop_stability (met), rail_stability, rail_startup, rail_startup_level,
       tau_bias_loop_gain and tau_bias_startup (met)
   * - R34
     - A plain mirror-load pair's diode side sits 0.45 V below its output at ss, so its built-
       in offset is 4.5 to 8.4 mV a unit.
     - blocking
     - The mirror's diode side held at VCM by a rail regulated from a replica unit (rule 6).
     - row unit_zero_input at 1.62 and 1.98 V, every corner (pending at ff)
   * - R35
     - The plain pairs' output conductance of 56 to 106 nS a unit puts 0.035 to 0.066 g0 of
       loss on z' and 0.15 to 0.29 g0 on x.
     - blocking
     - Losses as rows at every corner, with an output cascode on gm_b where needed.
     - rows unit_loss_z, unit_loss_y and unit_loss_x (pending at ff); the parameters bench's
       loss rows on the third-cut core
   * - R36
     - No measured unit meets the lag and the offset together at 2 pF: the product of the x
       loop's sigma squared and the lag must stay under 9.4 mV^2 ns after extraction.
     - blocking
     - The unit is chosen by that product on the extracted cell at ss, at 2 pF and g0 = 40 uS
       or 4 pF and g0 = 80 uS.
     - row unit_x_loop_offset (met) and row unit_lag (pending) on the drawn unit
   * - R37
     - At the triangle bench's 1.7 mV/ns a 2 ns knee lag is 3.4 mV, above diode_dynamic's 2 mV.
     - conflicting limits
     - The knee lags at most about 1.2 ns at tt and 0.9 ns at ff (rule 8).
     - row diode_dynamic on the current-switch diode's own bench (pending)
   * - R38
     - Ten times the inner slope does not hold x within 2 mV against its random current error
       of 0.65 to 0.84 uA sigma, and wider switches add 7 to 18% of a 2 pF node.
     - margin
     - Switches sized against the inner slope and the node's built-in current, their off-state
       capacitance counted in the node totals (rule 9).
     - row hold_error on the hold switch's bench (met)
   * - R39
     - The documents held the states at VCM, quoted slicer offset for any clock and left the
       whole-IP code unnamed.
     - documents
     - Hold, offset and beta-trim text narrowed to the runs' conditions.
     - README and datasheet
   * - R40
     - At ff, 1.98 V, -20 C the double scroll runs out and HOLD rises four times in 45 us.
     - blocking
     - None yet: needs a temperature-following bias with a resistor-ratio beta DAC (third cut).
     - rows fast_cold_rearms and fast_cold_startup (pending)
   * - P1
     - At power-up the capacitors start at 0 V while VCM rises to 0.9 V, about 22 E from the
       origin. Outside the breakpoints the linear system grows (eigenvalues -3.94 and
       0.18 +- 3.05j per tau), and a large periodic orbit bounded only by saturation of the
       cells can coexist with the double scroll. The ip bench starts 1 mV from the origin, so
       no row would see it.
     - blocking
     - Transmission gates hold x, y and z' at VCM until a timer fed from the bias tree
       releases them after VCM has settled, about 15 us after power-up at tt.
     - row powerup_double_scroll (supply ramp from 0 V with every node at 0 V), met at tt
       and ff, pending at ss
   * - P2
     - If the diode loses its bias, x settles near VCM and a slicer offset gives the same
       latch decision every cycle. The swap and XOR turn that into 0101..., which passes
       both the repetition count (longest run 1) and the adaptive proportion test (512 of
       1024), so FAULT never rises.
     - blocking (health test)
     - A second repetition count with the cutoff of 41 on the raw bit XORed with a bit that
       toggles at each valid sample, and a model run with the diode off in the health
       bench.
     - row health_bench. In this core the diode off does not stop the oscillator: the x node
       keeps the outer slope everywhere and runs away, which the re-arm check catches (R20).
       The 0101 case is the model with every transconductor off, x at VCM and a 2 mV slicer
       offset.
   * - P3
     - A periodic orbit can have an interval CV of 0.5, a ones fraction of 0.50 and a lag-1
       autocorrelation near 0 while it repeats every four bits, so a beta search on lag-1
       alone can choose a periodic code.
     - blocking (raw bits)
     - The search rejects a code whose bit autocorrelation exceeds 0.05 in magnitude at any
       lag from 2 to 1,000.
     - the bits bench (rows bits_ones and bits_lag1, pending), whose final runs at the held
       code also judge lags 2 to 1,000 (row bits_lags, R29)
   * - P4
     - A code found at one temperature and supply is kept by the chip over the whole range,
       while tau moves by 20 to 30% with temperature at a fixed bias, and lag-1 moves with
       tau. Each corner row searches its own code, so no run holds a code across
       temperature.
     - margin (raw bits)
     - One code for each process corner, held while the model runs with block parameters
       from -20 and 85 C at 1.62 and 1.98 V, judged on the worst figure.
     - the bits bench, whose bits_ones and bits_lag1 are the worst over the corner and its
       four conditions (both pending)
   * - P5
     - The x-loop offset budget of 2 mV sigma is about twice the offset that moves the ones
       fraction past 0.707 (the 0.5 bit min-entropy bound), and no row judges the ones
       fraction over mismatch before layout.
     - blocking (raw bits)
     - The ones fraction against x-loop offset is computed on the normalised equations, the
       offset budget is set to keep 3 sigma within 0.293 to 0.707, and the 30-sample ones
       fraction on the model gates layout.
     - row model_ones_mismatch (pending: 0 to 0.97 over the 30 samples), and row
       model_ones_mid at the nominal corners
