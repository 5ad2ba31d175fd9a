# Design failures

Each note gives what failed, its cause and the fix. Figures are from scratch runs of the block's schematic at the corner named.

## Divider

- **Power-down switch leak.** An nfet_01v8_lvt switch at L = 0.15 um leaked 45 to 56 nA from VREF at ff_hot in power-down, half of the macro's 100 nA budget. We lengthened it to 0.25 um and widened it to 100 um, which gives 7 nA and still 112 Ohm on at ss_cold.
- **Standard PMOS in the transmission gate.** With pfet_01v8 the gate reached 7 kOhm near mid-rail at ss_cold and 1.62 V. The lvt PMOS fixed it, and its 0.35 um minimum length is why it is 200 um wide.
- **Parameter named ln.** A subcircuit parameter called `ln` collides with ngspice's `ln()` and breaks the kit's models with "Undefined parameter [l]". It was renamed.
- **One unit at the bottom of the divider.** The FB to VREF leg was a single 2.85 x 16.3 um unit, whose 0.3% mismatch went straight into the gain, as much as the first tails' share once they were enlarged. The leg is now four parallel strings of four units, the same resistance with a quarter of the sigma.

## Amplifier

- **res_high_po taken at the xhigh sheet value.** We first sized with 2 kOhm per square, which is res_xhigh_po. res_high_po is about 1.02 kOhm per um at 0.35 um, so R2 at X2 was six times too small, X2 could not swing and OUT stuck at 0.54 V. The sizing script now takes each corner's measured resistance and MIM capacitance.
- **Standard PMOS without headroom.** A long pfet_01v8 needed 1.43 V of gate drive for 4 uA, which leaves nothing at 1.62 V. The PMOS sources, cascodes, A2 load and A3 driver are lvt.
- **Length limit.** The kit stops at L = 20 um (25 um for the lvt NMOS), so 3000 um2 at Vov 0.4 V is not one device. The PMOS sources and NMOS mirror are series stacks of units.
- **Right-half-plane zero of the input pairs.** The drain charge of the 2400 um2 weak-inversion pairs, about -0.28 of their gate capacitance, puts a zero at 1.5 to 2.7 MHz, and the first cut had 26 to 30 degrees of margin. Shortening L from 10 to 2.5 um only raised gm, because the zero follows area. The Type II lead now covers it, with Cm1 about 3.2 Cm2 and its zero below GBW.
- **Sizing model too optimistic.** With gate capacitances and one drain term the model was 12 degrees optimistic at 1 MHz. It now carries the full charge matrix of every device.
- **Solver converging on a fast, unstable loop.** The first target set converged to a follower crossing at 4.3 MHz with -30 degrees of margin. The follower crossover is now a target of its own, equal to the low-frequency GBW.
- **Systematic offset from A2's input level.** X1 sat at the IBN2 diode level (0.70 V) while the mirror gate was at 0.85 V, giving -26 to -37 uV of unchopped offset and a gain of 99.2 at tt. A2 now takes its reference from REF2, a replica at the mirror's current density, and X1 is held on the mirror line, which leaves under 3 uV.
- **A3 driver leakage.** The lvt driver leaked 1.38 uA at ff_hot in power-down with X2 at VDD. A series pfet_01v8 on ENB stops it. A 20/0.35 switch degenerated the driver and cost 5 degrees at ss_cold, so it is 80/0.25, which costs about 1 degree.
- **Tails too small for the gain.** The gain is the tail current ratio, and the first tails of 2.8/4 um gave a gain of 97.70 to 101.38 over the 10-sample run at tt. Tails of 14/20 um at the same density give a ratio sigma of 0.28%, from a static run of 10 seeds.
- **Offset inside the gain figure.** With the tails fixed, the gain still spread by 0.55% sigma, because the gain is the final value over a 5 mV input, so 20 uV of residual offset moves it by 0.4%. Holding the choppers in each phase showed that the residual offset is the unchopped part, and a 1 mV gate step on each unchopped device found the PMOS cascodes at 16.6 uV per mV. Their Vt shift moves the folding node, whose conductance (the PMOS sources and the pair drains) turns it into current. The cascodes grew from 20/2 to 40/4 um, which halved the worst of 10 samples to 28 uV. Longer input pairs helped less (to 13.9 uV per mV at L = 5 um).
- **Headroom hot at the lowest supply.** At ff, 1.62 V and 105 C the gain fell to 98.8. The PMOS source stacks at Vov 0.4 V left their drain units 39 mV from saturation and the mirror-side cascode 43 mV, so the first-stage gain fell to about 600 and the 34 mV by which A2's reference misses the mirror level reached the input as -39 uV. The sources are now 3 x 80/12.5 um at Vov 0.28 V, and the cascode bias diode (2.9/20 um) places the folding nodes 0.42 V below VDD. The worst margin beyond saturation at the hot-low and cold-low crossings is now 88 mV, and the gain there is 99.68. The lower Vov adds about 2 nV/rtHz of noise at the hot corners.
- **Network solved on pasted operating points.** The sizing table had been pasted from runs with ideal 1 uA bias currents, and predicted 1694 kHz and 52 degrees at ss_cold where the bench gave 817 kHz and 67 degrees. The table is now generated from the follower bench with the real bias at each corner (`make sizing`), and the network re-solved on it (Rm1 94.1 um, Cm1 41.7 um, R2 272.0 um) raised the slowest crossover from 713 to 791 kHz.
- **Output stage on between EN and READY.** The X2 hold tied X2 to LOAD2, which leaves VDD at EN, so A3 conducted during the boost and OUT rose 0.64 to 0.79 V above VREF before it fell back to VSS at READY. X2 is now held at VDD until READY, so the driver stays off and OUT stays released until the loop drives it. What is left of OUT's movement before READY is the divider's pull toward VREF before A3's sink is biased, 0.18 V for about 2 us after EN at tt (doc/wakeup_tt.png).
- **Wake-up that depends on the input's sign.** The X1 hold sat on the mirror gate line, which the boost drove to about 1.45 V, and OUT stood high when the holds released, so the loop's slow state started near VREF + 0.3 V whatever the input. On the extracted core -5 mV woke 30 us later than +5 mV at tt. Holding X1 at VSS with OUT released at VSS turned the asymmetry round (113.9 against 136.7 us on the schematic at tt), because X1 then rises to its balance level with OUT and the integrating capacitors pick up charge on the way. X1 is now held through 194 kOhm to VSS, where the cascode current that the triode NMOS side leaves sets it a little above VSS, and inputs of either sign start alike (126.5 against 129.5 us at tt, 146.7 against 151.1 us at ss_cold).
- **Mirror gate charge poured into the integrator.** With the X1 hold at VSS, the wake-up still depended on the input through the first stage's own lines. The boost left the 17 pF NMOS mirror gate and the PMOS source gate line far from their final levels at READY, and the current that settles the mirror gate line leaves the X1 side of the mirror as C dV/dt, about 1 uA at first, which the loop integrates like an input of tens of millivolts. The PMOS diode now carries 4.8 uA, so its gate line recovers from the boost in about 3 us instead of 10 us, and READY waits for a second ramp after the boost ends, so every line has settled when the holds release. The ramp adds about 6 us before READY.
- **Cascode current grown with the sources.** Scaling the PMOS sources by 1.2 for the raised first stage left 2.67 uA in the cascodes at tt instead of 2 uA, since the PMOS diode's current was 4.55 uA and not 4 uA. The mirror's output conductance doubled and the systematic offset at ff, 1.62 V, 105 C rose to 51.5 uV, with a gain of 98.9 there. The diode and the sources now have the same width and the diode takes 4.8 uA, which gives back 2 uA in the cascodes and 6.7 uV.

## Bias

- **Off PMOS leakage at L = 0.15 um.** pfet_01v8 at minimum length leaks about 107 nA per um when off at ff_hot, so two inverters made 364 nA of power-down current, and the off trim switches leaked about 60 nA into the master node and moved IB by 5%. Every logic and switch PMOS is now at L = 0.25 um or longer.
- **Length beyond the model bins.** L = 40 um gave "could not find a valid modelname", since the longest bin is about 20 um. Two 20 um devices in series replace it.
- **Boost switched at its drains.** Series switches at the boost drains dumped channel charge onto the master gate line when READY rose, a dip of 10 to 20% in IBTEST. The boost devices are now switched at their gates.
- **Race between the boost gate switches.** The pull-off switch closed while the pass switch was still on, shorting the master line for about 100 ns (a 6 to 17% dip). The pass switches now open on a sharpened early signal, and the pull-off closes two inverter stages after READY.
- **Short boost devices.** At L = 1 um the boost ratio moved a lot with process and reached about 230 uA at ff_hot. The boost devices are L = 2 um with a smaller W/L.
- **READY in a slow supply ramp.** READY comes from a ramp capacitor charged by a fraction of IB, so in a 1 ms supply ramp it integrates the small current that flows during the ramp and rises up to 190 us before VDD is final (at ss_cold). IBTEST still settles before VDD is final, so the start-up row holds, and the holds on X1 and X2 are released early. The wakeup_ramp bench shows that this costs nothing, because the amplifier is biased and tracks the ramping VREF and bridge. The output is within 0.5% 64 to 83 us after VDD becomes final at ss_cold, tt and ff_hot, so READY was left as it is.
- **Settling ramp without a defined final state.** The ramp that delays READY after the boost floats at the top once charged, and the closed loop's DC sweep at ss_cold fell into a transient operating point there. A keeper on READYB now holds the ramp full. At first the keeper was stronger than the ramp's pull-down, and at ff, 1.62 V, 105 C the operating point held READY high through power-down with 34.8 uA of contention. The keeper is now a weak 0.42/4 um device and the pull-down 1/0.15 um, so power-down has one state (21.6 nA there).

## Clock

- **Demodulator overlap as long as the user's gap.** With CKO1 = not CK2 and CKO2 = not CK1, CHO and CHM both conducted for the whole non-overlap gap. The folding nodes were shorted together, and the cascode mismatch reached X1 undivided with the same sign in every gap. On one mismatch sample at tt the offset was +114 uV with a 100 ns gap, +123 uV at 150 ns and +290 uV at 1 us, about 195 uV per us of gap. The demodulator phase now comes from a latch and changes at the rising edges of CK1 and CK2, with a make-before-break overlap of 7 to 17 ns from starved inverters, so the gap no longer matters.
- **Switching the demodulator at the start of the gap.** We first moved the CHO and CHM transition to the falling clock edges. The offset then still grew by 20 to 23% from a 150 ns to a 1 us gap over ten samples (worst 145.8 uV), because the demodulator flipped while CHA and CHB were still open. Switching at the rising edges removed the dependence to within 1 uV.
- **Overlap too long.** An L = 4 um starved device into 32 fF gave 23 ns of overlap at tt. L = 1.7 um into a 3 x 3 um MIM gives 7 to 17 ns over corners.
- **Mismatch samples move when devices are added.** The kit draws mismatch per device in netlist order, and sucra_clk comes before sucra_core, so a clock with more devices gives the core a different draw. Comparisons across clock versions used a control with the same device list and the old wiring.

## Layout of the core

- **Diffusion too far from a tap.** Magic's full rules (LU.2, LU.3) want every diffusion within 15 um of a tap, and the 40 to 48 um finger units of the pairs and the PMOS stacks had a tap on one side only. The KLayout deck does not check this rule. Tap columns between the units of the tall rows, joined to the tail rows' taps, fixed it.
- **Integer division in the size table.** Tcl divided 14 by 4 as integers, so the tail units summed to W = 12 instead of 14. LVS caught it, and widths are now divided as doubles.
- **Input devices split two ways.** The schematic gave each input device nf = 24 and the script drew four units of five fingers, so the drawn drain junction was 167 um2 against the schematic's 139 um2. The units now have six fingers of 40 um with the drains inside, which draws 139.2 um2 of drain as the schematic's ad. The sources, on both edges of every unit, draw 185.6 um2 against the schematic's 150.8 um2 and sit on the tail nodes.
- **Instance names lost between rows.** The unit counter was local to one row, so the second row of the pairs and of the tails named its units again, Magic refused the repeated names and 13 of 129 instances kept generated ones. The counter now runs over the whole cell, and every instance, dummies included, is named after its schematic device.
- **Antennas on whole-channel tracks.** Every metal2 track spanned its whole channel. Magic's antennacheck on the sign-off GDS found READYB on metal2 at a ratio of 966 (limit 400) on XMHOLD's 0.42/0.15 gate and EN at 650 on XMDP1. Tracks now end at their last connection, and the nets of a chopped or matched pair share the longer of their lengths. The ports that reach only gates (the clocks, EN, ENB and READYB) take a metal4 jumper beside their track, so that the line to the boundary, and the macro's wiring below metal4, does not count at those gates. `make antenna` finds no violation.
- **Edge spikes from the cascode bias lines.** On the extracted core the ripple without mismatch was 19.4 mV at tt, where the schematic gives 0.6 mV, in spikes of alternating sign at every chop edge. In the gate channels VCP lay next to CKO1B and VCN next to CKO1 over the whole channel (12.3 and 9.1 fF), while CKO2B and CKO2 coupled 0.3 and 0.2 fF to them. Each edge stepped both cascode gates, and the step decayed through the bias diodes in about 0.5 us. In a copy of the extracted netlist, those two capacitors set to their partners' values gave 1.7 mV at tt, and VCP's alone 7.3 mV. With the tracks ending at their last connection and the static EN and ENB between the clocks and VCP and VCN, the clocks couple 0.04 to 0.16 fF to the cascode bias lines. The ripple without mismatch on the extracted core is now 1.73 mV at tt, 1.35 mV at ss_cold, 2.55 mV at ff_hot and 1.42 to 1.96 mV at the seven crossings (`signoff sim` of the offset bench with `--samples 0`), against the ripple_edges row's 5 mV. This was met at the first attempt.
- **Four-finger bias diodes too far from a tap.** With each PMOS bias diode drawn as one unit of four 21 um fingers, 51 um wide, Magic's full rules found the middle of each diode's gate side beyond 15 um from any n-tap (LU.3, three errors). The KLayout deck does not check this rule. An n-tap on local interconnect now crosses the diodes' two gate channels under the gate stubs, and the tap columns beside the diodes run the height of the PMOS rows to join it.
- **Folding-node wiring.** The extracted core lowers the follower's unity-gain frequency by 8 to 9% against the schematic (726 against 791 kHz at ss_cold). Most of it is about 300 fF on each folding node, half of which is the finger strips' coupling to the pair gates. The ss_cold wake-up grew from 115 to 120 us with it.

## Layout of the second and third stages

- **Gate contacts on both sides of a short multi-finger device.** The kit's generator puts the poly contacts of a device at L = 0.25 um on alternate sides of the fingers, since they do not fit side by side at its 0.54 um pitch. With contacts asked on the gate side only, four of the eight fingers of the driver's power-down switch (80/0.25 um) had their contacts on the tap side and no gate connection, and LVS found five pfet_01v8 where the schematic has one. The switch is now eight single-finger units of 10 um, and the schematic gives it nf = 1, which keeps its ad and as equal to the drawn ones.
- **MiM capacitors too close to the supply line.** The plates first stood 1 um above the VDD line on metal3. The KLayout deck wants 1.2 um between a bottom plate and other metal3 (capm.2b) and Magic 1.34 um from the MiM layer to unrelated metal3 (capm.11). The plates now start 1.6 um above the line.
- **Metal3 ending on a via.** The trunks down to R2's heads stopped at the via's centre, and the landing under Rm1's upper head was 0.4 um square, which broke metal3's enclosure of via2 and its minimum area of 0.24 um2. Trunks now run 0.25 um past their end vias and landings are 0.5 um square.

## Layout of the divider

- **Tap contacts outside their rail.** The VSS tap's metal1 rail began at the dummies' column, while the tap under the switch began 0.5 um further west, so its first contacts stood outside metal1 (met1.4 in both decks). The rail now starts where the tap does.
- **Lines placed by head instead of by net.** The script first placed each FB or VREF line by the row and head that reached it. A head put on the wrong net then drew that net's line over the other one's, and LVS reported FB and VREF shorted instead of the wrong string. Each channel now has a place for each net, FB at its top and VREF at its foot, and the same slip leaves one string from FB to FB, which LVS names by its width.

## Layout of the bias

- **Gate stubs meeting in a shared gate channel.** The bias leaf's logic stands in bands, an nfet row and a pfet row facing each other across one gate channel, with each nfet above or below a pfet in the same slot. Where the two took different gates, the nfet's stub up to its track and the pfet's stub down to its own crossed at the same x. LVS found ENB carrying the gates and drains of other nets, and enable, start and mirror_p without a match. An nfet and a pfet on different gates now stand side by side in their slot, and only an inverter's pair shares one x.
- **Stacked MIM capacitors too close.** The two READY ramp capacitors stood with their bottom plates 1.1 um apart, which put the upper one's top plate 1.3 um from the lower one's bottom plate. Magic's full rules want 1.34 um from a top plate to metal3 that is not its own (capm.11), and the KLayout deck does not check it. The capacitors now stand 0.5 um further apart.
- **Small metal3 landings.** The via2 to via3 landings that take the two ramp nets up to metal4 were 0.4 um squares, 0.16 um2 against the minimum of 0.24 um2 (m3.6). They are now 0.5 um squares.

## Layout of the clock

- **Two-finger drivers shorted to VSS.** The CKA drivers were first drawn as two fingers of 4 and 1.5 um. For short channels the kit's generator puts every other gate contact on the side where the unit's strips run down to their tracks and tap, so the drain and source strips crossed one finger's gate contact. LVS reported the four CKA ports shorted to the substrate's net. The drivers are now single fingers of 8 and 3 um, as in the schematic.
- **Capacitor plates too close.** With the MIM capacitors 0.8 um apart and the node risers 0.3 um from their bottom plates, KLayout found capm.2b and capm.2b_a (1.2 um between bottom plates, and from a bottom plate to other metal3) and Magic found capm.11 (1.34 um from a capacitor to unrelated metal3). The capacitors now stand 4.8 um apart, and their column keeps about 1.4 um from the nearest riser.
- **Jumper pad beside a riser.** The 0.5 um metal3 pad of CK1's metal4 jumper stood 0.295 um from the enable riser (m3.2), since the script's check of riser spacing counted 0.4 um lines only. The drop moved, and the check now asks for 0.75 um between centres.

## Layout of the ripple-reduction loop

- **MIM units too close to their neighbours.** The loop's first drawing set the units of Cs 11 um and those of Ci 28 um apart, which left each unit's MIM 0.84 um from the next unit's bottom plate. Magic's full rules want 1.34 um to unrelated metal3 (capm.11, 516 errors), and the KLayout deck passed it. The units now stand 12 and 28.5 um apart, and the metal4 MIMs of Ci 30.5 um apart, which also holds their metal5 1.6 um from the next unit's.

## Sizing

- **Operating points read from the extracted core.** Once the core was drawn, `make sizing` ran the follower on the extracted netlist, whose flat device names the table does not know, and stopped. It now characterises the schematic, and a missed phase margin row no longer stops it, since a network being re-solved may miss it while the operating point holds.

## Ripple-reduction loop

- **lvt NMOS longer than 20 um.** Port C's pair was first drawn at 1/40 um, which the kit's combined models cannot bin ('could not find a valid modelname'). Their lvt NMOS stops at 20.2 um, so the pair is 0.42/20 um.
- **Port C's range at ss_cold.** With a 100 nA tail and 0.5/20 um devices, a chopped offset of 40 nA, 4 sigma, needed a gate difference of 120 mV at ss_cold, where the pair's incremental gm had fallen. The ripple fell by 0.15 in the first period and by only 0.07 per period after ten, and 11.6 mV were left 300 us after the second wake-up. A 200 nA tail on 0.42/20 um devices keeps that offset within a fifth of the range, the loop falls by 0.19 to 0.27 per period at the three corners, and Cs went from 14 to 12 um a side to keep a under 0.3 at ff_hot.
- **Leakage of the loop's logic in power-down.** The first sign-off run gave 249 nA of power-down current at ff_hot, against 24 nA before the loop, on the stretch row's 200 nA and the loop's budget of 10 nA. Three inverters of the leaf each leaked 75 nA through an off 0.84/0.15 um pfet_01v8, about 90 nA per um at ff and 105 C. The leaf's inverters and NAND gates now have 0.5 um gates, and its power-down current at ff_hot is under 2 nA in an operating point (17 nA for the whole macro).
- **A supply current that port C does not change.** The noise bench with the loop selected first checked that RRL_EN raised the supply current, but port C draws its tail from the folding nodes, whose PMOS sources are fixed, so the supply moved by 1.6 nA and the check failed on a working circuit. The bench now reads port C's gate-to-source voltage at the operating point, 661 mV with the tail running against 265 mV without it at tt.

## Gain over the mismatch run

- **gain_mc at sample 8.** With port C and the loop's leaf in the netlist, the fixed-seed mismatch run draws new samples, and sample 8 gives a gain of 101.09 against the own row's 101 (attempt 1). The row reads the final value over the 5 mV input, so residual offset enters it. Its gain slope from +5 and -5 mV in one transient is 100.71, and its offset 18.9 uV adds 0.38%. The kit's Vt mismatch of 3.36 mV um gives 0.17 mV on each 392 um2 tail, 0.23% of its current at Vov 0.15 V and 0.32% on the ratio, which sets the gain, against 0.08% for the divider's ratio. Halving it takes four times the tail area, which at L = 20 um, the kit's longest, means series stacks of the tails in the core and its drawing. The row stays pending with its figure. With every leaf drawn and extracted the draws changed again, and sample 4 gives 101.27, with a slope of 100.14 and 56.5 uV of offset, which adds 1.13%. Over the 30 samples of `make mc` four gains fall outside 99 to 101 (98.54 to 101.71), while every slope lies within 99.20 to 100.73.

## Model

- **Recovery taken from a large step.** The step bench's rise from VSS at gain 100 is a plain exponential of 15.8 us after a 7 us delay at tt, because the loop has wound X1 to its rail. It leaves 0.14 V of error 38 us after OUT leaves VSS, where the wake-up leaves 0.012 V. A model whose slow state starts at VSS would therefore settle far too late. The holds on X1 and X2 start the loop's slow state near VREF + 0.3 V at tt whatever the input, so the model takes that state, and the moment the loop takes OUT, from the start-up bench's run at zero input.
- **Static sweep from one end.** A .dc of the bridge input from -8 to 8 mV in 0.1 mV steps went through gmin stepping at each point at ss_cold and ff_hot and ran for minutes. The sweep now starts at the zero-input operating point and runs outward in two halves of 0.25 mV steps.
- **A zero in the gain-100 loop.** With Cm1 at twice its area (the planted fault) the closed loop at ss_cold lags less at its -3 dB frequency than one pole would, so a zero shapes it. The model's two real poles cannot represent that loop, and the model bench stops with an error rather than fit it. At tt the same fault leaves two poles, and the model then followed the transistors (f_slow 5.73 kHz, wake-up 197.4 us against 197.6 us).

## Benches

- **Icarus starts once in a process.** d_cosim starts the Icarus library at every analysis, and it runs only once per process, so the tester's operating points used it up before the wake-up. The wakeup bench now plays the tester on a copy of its deck with EN tied high in place of the logic, then loads the full deck. A new circuit in the same session draws the same mismatch sample.
- **Time-step tolerance with code models.** ngspice tightens trtol from 7 to 1 in a circuit with code models, which doubled the wake-up transient and moved the tt wake-up from 104.5 to 103.3 us. The bench sets xtrtol to 7, the value of every other bench.
- **Time reversal in d_cosim.** With d_cosim's default output delay of 1 ns the run at tt and 1.62 V stopped with "time reversal" from the Icarus library. A delay of 10 ns was clean in all 36 runs of the wakeup bench at ss_cold, tt and ff_hot (nominal, 1.62 V and 10 mismatch samples at each). We did not find the cause.
- **Start-up timed on a parked tester.** The startup bench read IBTEST with the tester parked behind 1 TOhm after the trim, so it timed a leakage of about 1 pA and not the bias. The ramp cases took their final value from the record's own last 2%, so they printed 0 us at every corner, and a bias that never started would have passed. VREF stayed at VDD/2 while VDD ramped from zero, and 130 uA flowed from VREF into the macro below 0.3 V. The tester now holds IBTEST at VDD/2 in every case, every case is timed to the current 200 to 300 us after EN in a long EN-high run at the same corner and supply, and that current must lie within 30% of the tester's trimmed reading. VREF and the tester ramp with VDD. On the extracted core at tt the EN case now takes 2.64 us (1.82 us before), and the model's tau_bias became 0.882 us (0.61 us before).
- **Icarus program named by an absolute path.** ngspice lowercases the whole model card, strings too, so d_cosim asked Icarus for the program under a lowercased path. A run folder with a capital letter in its path stopped with 'mismatched XSPICE/co-simulator input counts: 8/0'. The deck now names the program relative to the run folder and in lowercase, and each analysis runs with that folder as the working folder.
- **A co-simulator that does not start can sleep for ever.** When Icarus cannot load its program, the Icarus shim of ngspice keeps its thread signalling and waiting without the lock that d_cosim waits under, so a signal can be lost. With the program out of reach, 3 of 144 runs of sucra_ctrl alone under ngspice slept, and gdb showed both threads waiting in pthread_cond_wait. The wakeup bench now loads the program with vvp, by the name that d_cosim will use and from the same folder, before any run, and stops with an error when that fails.
- **A wake-up whose EN or VALID never rises.** In the first two `make test` runs with every leaf drawn, `signoff run` stopped the wakeup bench at sample 1 at tt with 'signal never rises through 0.9', so EN or VALID from sucra_ctrl under d_cosim stayed low through a complete transient, and gain_mc had no value. The same sample under `signoff sim`, alone and within the 30 samples of `make mc`, gave a gain of 100.06, and the decks of the two runs differ only in their folder. The clean-clone CI run of the next commit gave sample 1 a value too. We did not find the cause.
