# sucra

sucra is a chopper-stabilized instrumentation amplifier with a fixed gain of 100 and a trimmed bias, built as a SKY130 hard macro for duty-cycled pressure and strain transmitters. It runs from 1.62 to 1.98 V over -40 to 105 C. Its main figure is wake-up: from power-down, the output averaged over whole 20 kHz chop periods settles to 0.5% within 200 us.

The input stage is a chopped differential difference amplifier. The bridge drives one nfet_01v8_lvt pair and the feedback divider the other, both summed in a folded cascode whose folding and mirror nodes are chopped too. A second stage and a class-A third stage are compensated by damping-factor control, with a feed-forward transconductor and a Type II network from OUT back to X1. A beta-multiplier bias with start-up, boost and a 4-bit trim DAC feeds every stage.

A ripple-reduction loop is a mode beyond the specification. With RRL_EN low, sucra is the specification's amplifier. With RRL_EN high, the loop senses the chop triangle at OUT, integrates it, and nulls the offset current on the folding nodes where it is still DC, so the triangle falls to what the chopping edges and the offset of the loop's own integrators leave (2.3 to 17.1 mV over the mismatch run at tt in the sign-off run of the extracted leaves below). On a part with little offset of its own, the loop can leave more ripple than the amplifier has without it.

```
           CK1 CK2 EN                       TRIM[3:0]          IBTEST
             |  |  |                            |                 ^
          +--v--v--v--+         +----------------v-----------------+--+
          | sucra_clk |-CKA,CKO | sucra_bias: beta multiplier,       |
          +-----------+      |  | start-up, boost, power-down, DAC   |
                             |  +---+------------------------+-------+
                             |      | IBN1, IBP1, READY      | IBN2, IBP2
 INP --+   +---------------- v ---- v ----+    +------------ v ------------------+
       +-->| CHA                          |    | sucra_amp23                     |
 INN --+   |  DDA: two nfet_01v8_lvt pairs|    |   A2 -> X2 -> A3 (class A)      |
 FB ---+-->| CHB  -> folding nodes -> CHO |-X1>|   gmf, Type II Rm1 Cm1 Cm2      |---+--> OUT
 VREF -+   |  cascodes -> CHM -> mirror   |    |   from OUT back to X1           |   |
       |   | sucra_core            port C |    +---------------------------------+   |
       |   +-------------------------^----+                                          |
       |                             | CORRP, CORRN                                  |
       |   +-------------------------+--------------------------+                    |
       |   | sucra_rrl: Cs from OUT and VREF, CHR on the CHO    |<-- RRL_EN, RRL_RUN |
       |   | phases, two integrators into Ci, hold and reset    |<-------------------+
       |   +----------------------------------------------------+                    |
       +---------------- sucra_divider: 99:1 res_high_po, OUT -> FB -> VREF <--------+
```

## Results

Every leaf of sucra is drawn, and every transistor figure below comes from the extracted layout of every leaf (Magic's C-only extraction of sucra_core, sucra_amp23, sucra_bias, sucra_clk, sucra_divider and sucra_rrl, each drawn alone). The wiring between the leaves is not drawn yet, so the leaves meet on ideal wires. All figures are from one `make test` on commit e3593d2 on 2026-12-22, whose `signoff run signoff/sucra.toml` is the run from which `make datasheet` wrote `doc/datasheet.md`, and the gain over the mismatch run is from `make mc` on the same circuit (below). Each bench plays the tester's trim at 27 C and 1.8 V at its process corner first. Mismatch figures are the fixed-seed run of 10 samples, as CI runs them. The ripple-reduction loop is off (RRL_EN low) in every row of this table, and its own rows are in the section on the mode. The unity-gain frequency and the power at ss_cold and ff_hot are judged by no row, and come from the same benches' logs.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| residual offset, no mismatch | at most 150 uV | 0.6 uV | 2.6 uV | 0.7 uV | offset |
| residual offset, mismatch run at tt | at most 150 uV | 56.5 uV worst | | | offset |
| chop ripple, mismatch run at tt | at most 150 mV | 63.6 mV worst | | | offset |
| chop ripple without mismatch (own row) | at most 5 mV | 1.19 mV | 0.94 mV | 1.60 mV | offset |
| residual offset with a 1 us gap, mismatch run at tt | at most 150 uV | 56.4 uV worst | | | offset_long_gap |
| follower phase margin | at least 50 deg | 71.7 deg | 65.9 deg | 71.0 deg | follower |
| follower unity-gain frequency | | 913 kHz | 787 kHz | 892 kHz | follower |
| wake-up to 0.5%, +5 mV | at most 200 us | 131.6 us | 154.3 us | 118.5 us | wakeup |
| wake-up to 0.5%, -5 mV (own row) | at most 200 us | 134.4 us | 159.6 us | 119.8 us | wakeup_negative |
| gain | 99 to 101 at tt, 98 to 102 | 100.01 | 99.97 | 100.02 | wakeup |
| gain, mismatch run at tt (own row, pending) | 99 to 101 | 99.07 to 101.27, missed at sample 4 | | | wakeup |
| gain slope from +5 and -5 mV, mismatch run at tt (own row) | 99 to 101 | 99.20 to 100.54 | | | gain_slope |
| gain at 1.62 V | 99 to 101 at ff_hot | | | 99.84 | wakeup |
| VALID after the wake-up, t_valid - t_wake, +5 mV (own row) | at least 0 us | 68.4 us | 45.7 us | 81.5 us | wakeup |
| VALID after the wake-up, t_valid - t_wake, -5 mV (own row) | at least 0 us | 65.6 us | 40.4 us | 80.2 us | wakeup_negative |
| residual offset at 1.62 V, mismatch run | at most 150 uV at ff_hot | | | 52.3 uV worst | offset |
| input noise at 20 kHz | at most 80 nV/rtHz | 54.5 | 51.1 | 61.2 | noise |
| input noise at 20 kHz, ss, 1.62 V, 105 C (own row) | at most 80 nV/rtHz | | 64.6 | | noise |
| bias current after trim | within 6% | 0.77% (code 10) | 0.85% (code 13) | 0.06% (code 6) | trim |
| bias start-up | at most 20 us | 3.96 us | 14.85 us | 3.13 us | startup |
| wake-up after a 1 ms supply ramp, from VDD final | at most 200 us | 66.8 us | 80.6 us | 62.6 us | wakeup_ramp |
| enabled power | at most 300 uW at tt | 165 uW | 122 uW | 207 uW | wakeup |
| power-down current (stretch) | at most 200 nA at ff_hot | 1.9 nA | 1.3 nA | 25.4 nA | wakeup |
| model wake-up against transistors | within 15% | 0.20% | 0.28% | 0.30% | model |
| THD from the model (stretch) | at most -60 dBc | -98.3 dBc | -91.2 dBc | -105.1 dBc | model |

The startup bench holds IBTEST at VDD/2 through the tester in every case. Each case is timed, from the EN edge or from VDD reaching its final value, to within 5% of the current 200 to 300 us after EN in a long EN-high run at the same corner and supply. That current must lie within 30% of the tester's trimmed reading at 27 C, so a bias that never starts or settles in a wrong state fails the bench. The bias is PTAT, and the current settles 22.3% under the trimmed reading at ss_cold and 22.9% over it at ff_hot. In the 20 us and 1 ms supply ramps VREF and the tester ramp with VDD. After the 20 us ramp IBTEST is within 5% 0.34, 2.47 and 0.44 us after VDD becomes final at tt, ss_cold and ff_hot, and after the 1 ms ramp it already is. The drawn bias starts more slowly than its schematic: from EN at ss_cold it takes 14.85 us, where the same bench with the bias's schematic took 4.59 us, so that case now holds the row with 5 us to spare (doc/design_review.rst, L6).

The gain of the wakeup bench is the final value over the 5 mV input, so a sample's residual offset enters it. Sample 4 of the mismatch run has a gain slope of 100.14, inside the band, and 56.5 uV of offset, which takes its gain to 101.27. In the `make mc` run of 30 samples every slope lies within 99.20 to 100.73, and the four gains outside the band all carry 49 to 58 uV of offset. The slope's error is mostly the ratio of the first stage's tails (doc/failures.md), so the own row gain_mc stays pending with its figure. In the sign-off run of the table the wakeup bench gave no value at sample 1 at tt, where EN or VALID never rose, so the row's figure here is from `make mc`, whose sample 1 gave 100.06, and CI's run of the next commit gave the same 99.07 to 101.27 (doc/failures.md).

The logic rows run once, the reference and the reset test at tt and the settling count at ss_cold, in the same sign-off run.

| row | limit | figure | bench |
|---|---|---|---|
| self-checking bench of sucra_ctrl around the model, failures | 0 | 0 | logic (Verilator), tt |
| VALID-high periods outside 0.5% of final, from the one that ends at VALID's rise, +-1 and +-5 mV (own row) | 0 | 0 | logic (Verilator), ss_cold |
| outputs unknown after reset | 0 | 0 | logic (Icarus) |
| worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 39996 ns (register to register 49996 ns) | flow (OpenROAD) |
| worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.171 ns (register to register 0.170 ns) | flow (OpenROAD) |
| routing DRC and antenna violations | 0 | 0 | flow (OpenROAD) |

`signoff run` ends in SIGNOFF OPEN for `signoff/sucra.toml`, because gain_mc is missed and pending, and in SIGNOFF PASS for each leaf's configuration. `signoff/pending` holds a 'tool:' row that names `make antenna` in place of the antenna rules that sign-off does not run on analog blocks, and the row of the top cell, whose locked limits wait for its layout. Its six planted faults are caught. In the script of the drawn stages, the line up to the compensation network landed on X2's gate track fails the phase margin, and Cm1 at twice its area in the size table fails the wake-up at ss_cold. A demodulator drain on the wrong folding node fails the core's LVS, a divider unit on the wrong tap fails the divider's LVS, port C's drains swapped fail the loop's factor, and VALID counted from the first synchroniser register fails both the logic bench and its settling count.

`make crossings` ran every bench, the loop's too, at the specification's seven other crossings with every leaf extracted, and every row that they print was met. `make mc SAMPLES=30` ran the mismatch benches over 30 samples. `doc/crossings.md` records both. The wakeup bench at tt, a 605 us transient of the whole macro with every leaf extracted, took 73 s in the sign-off run with seven other runs beside it.

## Wake-up

At EN the bias starts with a boost current, which charges the large gate lines of the first stage. The boost ends on a first ramp, and READY rises on a second ramp about 6 us later, so the PMOS source gate line and the 17 pF mirror gate have settled when the holds release. Until READY, X2 is held at VDD, so the output stage is off and OUT is released, and X1 is held through 194 kOhm to VSS, where the cascode current that the triode NMOS side leaves sets it a little above VSS. From there the loop starts near the state of a zero input, and inputs of either sign wake alike (131.6 and 134.4 us at tt, 154.3 and 159.6 us at ss_cold). Between EN and READY, OUT first rises by about 0.2 V as the divider pulls it before A3's sink is biased, and at READY it jumps above VREF before the loop settles it. No row judges either, since the ADC waits for VALID, and the datasheet's section on the start of the wake-up gives both from the sign-off run.

`make wakeup-curve` runs the wakeup bench over inputs from -8 to +8 mV at tt and at ss, 1.62 V, 105 C, outside CI, and writes `doc/wakeup_input.md` and its plot. It was last run on the extracted core with the other leaves as schematics, not since every leaf was drawn. There the slowest point is -8 mV at ss, 1.62 V, 105 C, 198.9 us, where OUT must reach 0.8 V below VREF = 0.81 V, at the edge of its swing. Within the specification's 5 mV the slowest is 165.5 us, at -1 mV there.

![Wake-up against input](doc/datasheet_wakeup_input.png)

## Ripple-reduction mode

The residual offset of the chopped devices leaves the folding nodes as a DC current, which the output chopper turns into a square wave and the Type II network into a triangle at OUT. Over the mismatch run at tt that triangle reaches 63.6 mV peak to peak. The ADC averages whole periods, so it costs no accuracy, but it takes swing. The ripple-reduction loop follows section 2.3 of Low-Noise Chopper-Stabilized Multi-Path Operational Amplifier with Nested Miller Compensation for High-Precision Sensors (Kim et al.), with the capacitive sensing of A chopper current-feedback instrumentation amplifier with a 1 mHz 1/f noise corner and an AC-coupled ripple reduction loop (Wu, Makinwa and Huijsing), and nulls that current where it is still DC.

- **Sense.** Cs of 0.58 pF (four 8.5 um MIM units) from OUT and another from VREF feed the loop's chopper CHR, which switches on the CHO phases, so the triangle's slope becomes a DC current of Cs Ios / Cm.
- **Integrate.** Two single-ended integrators, one per side, hold their inputs at VREF and integrate that current on Ci of 10 pF each, four 25 um units of metal3 MIM and four of metal4 MIM side by side. Their input pairs are 20/10 um lvt PMOS, since twice their offset difference is left as ripple, with 200 nA tails mirrored from IBP1.
- **Inject.** Port C in sucra_core is a 0.42/20 um nfet_01v8_lvt pair with a 200 nA tail from IBN1, drains on FOLD1 and FOLD2. Its gm of about 0.8 uS is 2% of gm1, and 4 sigma of the chopped offset current (42 nA) stays within a fifth of its range.
- **Factor.** The ripple falls by the factor a = Gc Cs / (Ci Cm fchop) each period. The rrl_factor bench runs the loop from reset against 20 nA of chopped offset and fits a from the decay: 0.179, 0.244 and 0.273 at ss_cold, tt and ff_hot, where the design equation with the same run's Gc and Cm gives 0.27 to 0.35. The loop's bandwidth is therefore under 1 kHz at every corner.

### Operation

| step | what happens |
|---|---|
| RRL_EN written 1 while EN is low | CLEAR falls; Ci keeps whatever it holds, zero after a reset |
| EN rises | port C's tail runs with the bias and applies the held correction at once |
| READY rises | each Ci node's isolation switch closes onto its integrator |
| second CK1 edge after EN | RRL_RUN rises, the Cs plates leave VREF and CHR closes |
| EN falls | RRL_RUN falls with it and the isolation switches open, so Ci holds the correction through the power-down |
| RRL_EN written 0 | CLEAR ties both plates of each Ci to VREF, and port C's tail stops |

While RRL_RUN is low, the Cs plates on the CHR side sit at VREF, so they follow OUT - VREF and dump nothing into Ci when CHR closes. With RRL_EN low the leaf draws no current beyond leakage, and every row above holds as the specification's amplifier.

### Figures

From the same sign-off run as the table above, on the extracted leaves:

| row | limit | figure | bench |
|---|---|---|---|
| chop ripple with the loop, 300 to 400 us after a wake-up from the held state, mismatch run at tt (own row) | at most 30 mV | 17.1 mV worst (2.3 mV least) | offset_rrl |
| residual offset with the loop, same window, mismatch run at tt (own row) | at most 150 uV | 56.3 uV worst | offset_rrl |
| every wake-up with the loop, from reset and held, +5 and -5 mV, and the recovery from an overload (own row) | at most 200 us | 143.4 us at tt, 169.1 us at ss_cold, 134.8 us at ff_hot | wakeup_rrl |
| the same over the mismatch run at tt (own row) | at most 200 us | 143.6 to 146.4 us | wakeup_rrl |
| VALID after every wake-up with the loop, mismatch run at tt (own row) | at least 0 us | 59.4 us least | wakeup_rrl |
| per-period factor a from reset against 20 nA of chopped offset (own row) | at least 0.15 | 0.244 at tt, 0.179 at ss_cold, 0.273 at ff_hot | rrl_factor |
| input noise at 20 kHz with port C running (own row) | at most 80 nV/rtHz | 54.8 at tt, 51.4 at ss_cold, 61.5 at ff_hot | noise_rrl |
| model wake-up with the loop from reset against transistors (no row) | | 0.01% at tt, 0.22% at ss_cold, 0.02% at ff_hot | model |

- A chop period of the sample with the most ripple without the loop, with the loop off and on, is in `doc/datasheet_rrl_ripple.png`, made by `make datasheet` from the sign-off run.
- The wake-ups from reset include the loop's convergence, whose changing correction leaves -(T/4) dE/dt at X1 and moves the period average. Every one settled with VALID still 59.4 us or more later, so VALID keeps its four periods.
- The planted fault of the mode swaps port C's drains in the core's drawing, which turns the loop's sign. Sign-off's fault run sees the rrl_factor row fail at every corner. On a patched copy before Cs and Ci were enlarged, rrl_factor read -0.26 at tt and offset_rrl's ripple grew to 476 and 511 mV on two mismatch samples.
- The noise bench with the loop selected holds the leaf's CLEAR high, so Ci sits at its reset level while port C's tail runs, and checks port C's gate-to-source voltage, since Ci has no DC path otherwise.

### Held state

`make held-state` holds a correction of 20 nA through 10 ms of power-down at ff, 1.98 V, 105 C and records in `doc/held_state.md` a hand calculation from the kit's junction parameters beside the bench. Each 0.42 um switch diffusion on a Ci node leaks about 2 pA there. Counting no cancellation between n and p diffusions, one side's correction could move by 5.5 nA, so the budget of 0.7 nA holds while the leakage of the two matched sides differs by less than 13%. The bench, where the kit gives both sides the same leakage, moved the correction by 0.052 nA. The kit models no mismatch of junction leakage, so no bench can show more.

![Chop ripple with the loop off and on](doc/datasheet_rrl_ripple.png)

## Supply and common-mode rejection

A ratiometric bridge moves with VDD, so supply ripple reaches the bridge and the amplifier alike, and a tone near 20 kHz or its odd harmonics aliases into the ADC's period average. The specification sets no rejection, so the figures below are judged by own rows in `signoff/sucra.toml`. Each limit was set 10 dB under the worst of the three corners, rounded down to 5 dB, so a change that triples the disturbance at the output fails.

The psrr bench holds the choppers in each phase and runs an .ac for three disturbances: VDD alone, VDD with the bridge supply and VREF together (the ratiometric case), and both bridge outputs alike (the input common mode). The macro's VDD pin is driven only through its metered supply. Each figure is input-referred, the disturbance over OUT - VREF divided by the gain of 100, in the worse phase. They come from the same sign-off run as the results above, on the extracted leaves. The limits were set 10 dB under the figures of the first stage before it was raised for noise.

| disturbance | at | own limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|---|
| VDD alone | 1 kHz | at least 70 dB | 82.6 dB | 94.2 dB | 95.0 dB |
| VDD alone | 20 kHz | at least 50 dB | 66.0 dB | 70.8 dB | 68.8 dB |
| VDD, bridge supply and VREF | 1 kHz | at least 55 dB | 65.6 dB | 66.6 dB | 67.6 dB |
| VDD, bridge supply and VREF | 20 kHz | at least 35 dB | 48.0 dB | 47.5 dB | 47.6 dB |
| input common mode | 1 kHz | at least 90 dB | 102.1 dB | 102.9 dB | 102.8 dB |
| input common mode | 20 kHz | at least 70 dB | 84.3 dB | 83.8 dB | 82.8 dB |

The ratiometric case is the weakest. OUT must follow VREF's half of the disturbance into the load, and the input error that this takes is that half over the open-loop gain, so the figure falls with the loop gain.

With the choppers running, `make psrr-tone` puts a 10 mV tone on VDD alone for 10 ms at tt, with the input shorted, and reads the output averaged over whole chop periods at the tone and at its beat with the 20 kHz chop clock. It runs outside CI and writes `doc/psrr_tone.md`, which the datasheet takes when present. On the extracted core with the other leaves as schematics, at commit 6297896, before the other leaves were drawn, it gave:

| tone on VDD | read at | period-averaged output | rejection |
|---|---|---|---|
| 1 kHz | 1 kHz, the tone | 20.7 uV | 93.7 dB |
| 1 kHz | 19 kHz, the beat | 0.0492 uV | 146.2 dB |
| 20.1 kHz | 20.1 kHz, the tone | 1.67 uV | 115.5 dB |
| 20.1 kHz | 100 Hz, the beat | 2.33 uV | 112.7 dB |

At 1 kHz the chopped amplifier gives 93.7 dB, against 94.2 dB from the .ac with the choppers held. At 20.1 kHz the period average keeps 0.5% of the tone, and what reaches the ADC from a tone near the chop frequency is mostly its 100 Hz beat.

## Layout

Every leaf is drawn by its own short Magic script in `layout/`, with the kit's device generators, placement by the pattern that its matching needs, and straight metal tracks, one track a net, that end at their last connection. No router, generator library or schematic writer is used. The scripts share the procedures in `layout/drawing.tcl` (units, matched rows, taps, tracks and trunks), and each begins with a size table that holds every size. Every port is a labelled pin on the leaf's boundary, on metal3 or metal4, so that the top cell can join the leaves with straight tracks, and the internal nets are labelled. The leaves' estimated wire loads are gone from the schematics.

Each leaf has its own configuration `signoff/LEAF.toml` of kind analog. It passes with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match, and simulates its locked row on the leaf's extracted layout with the other leaves as schematics. The figures below are from the leaves' runs in the `make test` of commit e3593d2, and the area and the extracted wiring are sign-off's.

| leaf | area (um2) | wiring (fF) | locked row on the extracted leaf | limit | figure |
|---|---|---|---|---|---|
| sucra_core | 47,342 | 4,744 | phase_margin_drawn, follower phase margin | at least 50 deg | 66.6 deg at ss_cold, 72.7 at tt, 70.5 at ff_hot |
| sucra_amp23 | 8,497 | 598 | phase_margin_amp23_drawn, follower phase margin | at least 50 deg | 67.1 deg at ss_cold, 73.2 at tt, 72.1 at ff_hot |
| sucra_bias | 27,555 | 2,224 | bias_trim_drawn, trim error at 27 C and 1.8 V | at most 6% | 0.85% at ss_cold, 0.77% at tt, 0.06% at ff_hot |
| sucra_clk | 1,233 | 201 | offset_long_gap_clk_drawn, offset with a 1 us gap over the 10-sample run at tt | at most 150 uV | 39.8 uV worst (sample 1) |
| sucra_divider | 13,189 | 427 | gain_divider_drawn, gain | 98 to 102 | 99.94 at ss_cold, 99.99 at tt, 100.01 at ff_hot |
| sucra_rrl | 38,362 | 2,524 | ripple_rrl_drawn, ripple with the loop on, no mismatch | at most 150 mV | 0.88 mV at ss_cold, 0.71 at tt, 0.72 at ff_hot |
| all leaves | 136,177 | 10,718 | | | |

![Layout of sucra_core](doc/sucra_core_layout.png)

- **sucra_core.** The four input devices are split into four units of six fingers each on two rows, ABBA along each row and mirrored between rows with both ports interleaved, and the tails sit in rows of their own above and below with the same centre. The PMOS source stacks and the NMOS mirror stacks are interleaved alike, and the choppers sit beside the pairs with the same wiring for both sides. Each PMOS bias diode is one unit of four fingers in the middle of its row, with an n-tap across its gate side. The hold resistor RHOLD is ten segments of 19 um in series right of the mirror rows, away from the matched and clock tracks. Port C of the ripple-reduction loop sits in a row of its own between the upper tail row and the PMOS well, its two devices mirrored about the pairs' axis, so FOLD1 and FOLD2 carry the same added wiring.
- **sucra_amp23.** A2's input pair and its load pair are ABBA rows with dummies. Cm2 and Cm1 stand over the west and east halves of the rows with Rm1 in the gap between them, where X1 rises to Rm1's lower head and Cm2's top plate, and OUT runs on a 1 um metal3 trunk from A3's drains into Cm1's bottom plate. A3's driver stands at the east end of the PMOS row under OUT's trunk.
- **sucra_divider.** The 99 top units and the 16 bottom units of res_high_po lie in one array of five rows of 23 with a dummy at each end of every row. The bottom units form four blocks of four, one string each, mirrored about both axes so that their centroid is the top units'. FB and VREF run on 1.2 um metal3 lines to the west edge, and the power-down switch sits above the array at the OUT end.
- **sucra_bias.** The DAC's 35 fixed and 2, 4, 8 and 16 binary units and both sides of the PMOS mirror are single fingers in 11 rows of 15 with dummies at both ends, each device's units placed in pairs about the array's centre. The beta multiplier's pair is eight units of MN2 either side of MN1 with dummies, and R1 is ten segments in series in one array with a dummy segment above and below.
- **sucra_clk.** The logic, the phase splitters with the make-before-break pair and starved inverters, and the drivers stand in three rows. The four CKO outputs leave their drivers on tracks of one shape and run straight to the north edge, and the four overlap capacitors are kit MIM in a column on the east side.
- **sucra_rrl.** Cs is one array of eight 8.5 um MIM units and Ci two arrays of eight 25 um units, one of metal3 and one of metal4 MIM side by side, since the kit's MIM contacts cannot stack. Each array interleaves the P and N capacitors ABBA over BAAB, so each pair shares a centroid. The P integrator lies left of the logic and the N integrator is its mirror image on the right, with each switch's nfet under its pfet.

Every port is a labelled pin on its leaf's boundary.

| leaf | west | east | south | north |
|---|---|---|---|---|
| sucra_core | X1 (m3), INP, INN (m4) | CORRP, CORRN, RRL_EN (m3), FB, VREF (m4) | VSS, ENB, CKO1, IBN1, CKO2, READYB, READY (m3), CKA1, CKA1B, CKA2B, CKA2 (m4) | VDD, EN, CKO1B, IBP1, CKO2B (m3) |
| sucra_amp23 | X1 (m3) | VDD, VSS (m3) | EN, ENB, READY, READYB, IBN2, IBP2 (m3) | OUT (m3) |
| sucra_divider | FB, VREF (m3) | | EN (m3) | OUT, VDD, VSS (m3) |
| sucra_bias | | | EN, TRIM0 to TRIM3, IBTEST, ENB, READY, READYB, VSS (m3) | IBN1, IBP1, IBN2, IBP2, VDD (m3) |
| sucra_clk | | | CK1, CK2, EN, VDD, VSS (m3) | CKA1, CKA1B, CKA2, CKA2B, CKO1, CKO1B, CKO2, CKO2B (m3) |
| sucra_rrl | | | VDD, VSS, IBP1, READY, READYB, RRL_EN, RRL_RUN, CKO1, CKO2, CORRP, CORRN (m3) | OUT, VREF (m4) |

Tracks end at their last connection, and the two nets of a chopped or matched pair share one length. The input choppers' clocks leave the clock channel beyond the choppers' supply trunks and run on metal4 to the south edge, away from the gate trunks, and CHB mirrors CHA strip for strip, so each chop clock couples to the four input gate nodes within 5.5% of each other (`make couplings`, from the extracted core). The pins that reach only gates (the clocks, EN, ENB and READYB) hop over metal4 beside their track, so that the wiring beyond the hop does not count in the gates' antenna ratio. The static EN and ENB tracks lie between the chop clocks and the cascode bias lines VCP and VCN. The chop ripple without mismatch on the extracted leaves (own row ripple_edges, at most 5 mV) is 1.19 mV at tt, 0.94 mV at ss_cold and 1.60 mV at ff_hot in the sign-off run of commit e3593d2. The pins of the other leaves that reach only gates take the same hop. Sign-off runs no antenna rules on analog blocks, so `make antenna` runs Magic's antennacheck on the GDS that `signoff extract` writes for every drawn leaf and finds no violation on any of the six.

The other leaves' plots are `doc/sucra_amp23_layout.png`, `doc/sucra_divider_layout.png`, `doc/sucra_bias_layout.png`, `doc/sucra_clk_layout.png` and `doc/sucra_rrl_layout.png`.

![Wake-up at tt](doc/wakeup_tt.png)

The plot shows OUT - VREF and its period average after EN rises, from the wakeup bench at tt with every leaf extracted (`make sim`).

## Running it

On a fresh machine of the chip kind (ngspice with its Icarus library ivlng, Icarus Verilog, Verilator, xschem, Magic, Netgen, KLayout, the OpenROAD flow under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`), from the checkout:

```
python3 -m pip install pytest numpy matplotlib && make sim
make test
```

`make test` draws every leaf, then runs `signoff run` on the macro's configuration with all its cores and on each leaf's configuration beside it on one core each, while pytest and the antenna check run alongside. It then prints each leaf's log, the antenna check, the clock couplings of the extracted core, pytest and `signoff/pending`. It is what CI runs through `.ci/run`, and on commit e3593d2 it took 24 minutes on 8 cores.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| target | what it does |
|---|---|
| `make netlist` | netlists the six leaf schematics into `build/xschem/` |
| `make sim` | wake-up bench at tt and its plot |
| `make trim CORNER=ss` | the tester's trim at one process corner (tt, ss or ff) |
| `make corners` | every bench at ss_cold, tt and ff_hot, logged to `build/runs/corners.log` |
| `make mc SAMPLES=30` | the offset, wakeup, gain_slope, offset_rrl and wakeup_rrl benches over a fixed-seed mismatch run at tt (10 samples by default), and the ripple plot of its worst sample in `build/runs/mc/rrl_ripple.png` |
| `make held-state` | the loop's correction through 10 ms of power-down at ff, 1.98 V, 105 C, outside CI, beside the hand calculation from the kit's junction parameters, in `doc/held_state.md` |
| `make crossings` | every bench, the loop's too, once at the specification's crossings, outside CI (`doc/crossings.md`) |
| `make sizing`, `make sizing-check` | regenerate `sucra/operating_points.py` from the follower bench at each corner and print the solved network, or check that the committed table is current |
| `make layout`, `make lvs`, `make pex` | draw every leaf with its script in `layout/`, then LVS and the C-only extraction of each (`signoff extract`) |
| `make layout-png` | the layout plot of each leaf in `doc/LEAF_layout.png` |
| `make antenna` | Magic's antennacheck on the GDS of every drawn block (DRAWN in the Makefile), failing on a violation or on a check that does not finish |
| `make test` | pytest, the antenna check, the clock couplings, `signoff run` on every configuration and the pending list |
| `make psrr-tone` | the supply-tone transients at tt, outside CI, recorded in `doc/psrr_tone.md` |
| `make wakeup-curve` | wake-up against input from -8 to +8 mV at tt and at ss, 1.62 V, 105 C, outside CI, in `doc/wakeup_input.md` |
| `make model` | the model bench at tt (block benches, transistor wake-ups, Verilator model) and its plot of the wake-ups |
| `make thd` | the transistors' distortion of a 100 Hz sine at tt and at ff, 1.62 V, 105 C, outside CI, recorded in `doc/thd.md` |
| `make model-fault` | the model bench on the tree and under the planted Cm1 fault at ss_cold, tt and ff_hot, outside CI, recorded in `doc/model_fault.md` |
| `make couplings` | the chop clocks' coupling to the four input gate nodes of the extracted core, failing on a spread over 10% |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` of the macro's configuration and of each leaf's (run `make test` first) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | bridge outputs, common mode VDD/2 |
| VREF | input | VDD/2 from a low-impedance source; the divider returns here |
| OUT | output | VREF + 100 (INP - INN) into 50 pF in parallel with 300 kOhm to VSS; released in power-down |
| EN | input | 1 runs, 0 powers down |
| CK1, CK2 | input | non-overlapping 20 kHz chop clock, CMOS levels, non-overlap 100 ns to 1 us |
| TRIM[3:0] | input | bias trim code, static |
| IBTEST | output | trimmed bias test current, sinks 1.00 uA at target when held at VDD/2; draws nothing when open |
| RRL_EN | input | 1 selects the ripple-reduction mode; port C's tail runs while the bias is up, and Ci is cleared while RRL_EN is low; from sucra_ctrl, changed only while EN is low |
| RRL_RUN | input | 1 closes the loop's chopper CHR; from sucra_ctrl, rising at the second CK1 edge after EN and falling with EN or RRL_EN |

The non-overlap range is the one the offset benches cover. The demodulator CHO and the mirror chopper CHM change phase at the rising edges of CK1 and CK2 with a make-before-break overlap of 7 to 17 ns made inside `sucra_clk`, so the length of the gap does not reach the offset.

## Production trim

The tester holds IBTEST at VDD/2 at 27 C and 1.8 V, reads the current at mid code 8, computes code = round((1.02 Itarget / Imid - 0.70) / 0.04), applies it and measures again. A part whose code falls outside 0 to 15 cannot be trimmed and is rejected, and the bench then exits non-zero. `sucra/trim.py` holds this procedure, and every bench plays it first in the same ngspice session, so a mismatch sample keeps its draw. The wakeup bench plays it on a copy of its deck with EN tied high in place of the logic, because Icarus runs only once in a process. A new circuit in the session draws the same sample.

## Control logic

sucra_ctrl (`rtl/sucra_ctrl.sv`) is clocked by CK1, whose rising edge starts a chop period. It holds the trim code and the ripple-reduction mode bit, passes EN_REQ to EN through two registers and raises VALID at the fourth CK1 edge after EN rose. VALID clears in the cycle that EN falls, so a short power-down between clock edges cannot leave it high through a restart. RST_N clears a two-register synchroniser at once, and every other register leaves reset at the second CK1 edge after RST_N rises.

| port | direction | function |
|---|---|---|
| CK1 | input | chop clock, rising edge starts a period |
| RST_N | input | reset, active low, asserted at once and released at the second CK1 edge |
| EN_REQ | input | enable request at any phase |
| TRIM_IN[3:0], TRIM_WE | input | trim code, loaded at a CK1 edge while TRIM_WE is high |
| RRL_IN, RRL_WE | input | mode bit, loaded at a CK1 edge while RRL_WE is high and EN is low; a write while EN is high is dropped |
| EN | output | to the macro's EN pin, two CK1 edges after EN_REQ |
| TRIM[3:0] | output | trim code, 8 after reset |
| VALID | output | high from the fourth CK1 edge after EN rose until EN falls |
| RRL_EN | output | to the macro's RRL_EN pin, 0 after reset |
| RRL_RUN | output | to the macro's RRL_RUN pin, high from the second CK1 edge after EN rose while RRL_EN is set, until EN or RRL_EN falls |

The wakeup bench runs sucra_ctrl inside ngspice under Icarus (d_cosim, compiled into the bench's folder at each run). ngspice lowercases the whole model card, so each analysis runs with the bench's folder as its working folder and d_cosim names the program there in lowercase, which works in a checkout or run folder whose path has capitals. Before the run the bench loads that program with vvp by the same name, then opens the chain through which d_cosim starts Icarus (ngspice's ivlng.so, Icarus's libvvp.so and ivlng.vpi) in a child process and runs the program through it, and stops with an error if either fails, because d_cosim can then wait for ever (`doc/failures.md`). The logic takes the buffered CK1 that the macro sees, and its EN, RRL_EN and RRL_RUN drive the macro's pins through the kit's buffers on the bench supply. The macro's TRIM pins stay on the tester's static code, and the logic's TRIM output is left open.

| signal | time | effect |
|---|---|---|
| RST_N | low from 0, released at 2 us | EN low, so the macro starts powered down; the registers leave reset at the CK1 edge at 100 us |
| EN_REQ | rises at 133.7 us, in the CK2 half of the third period | EN rises at the CK1 edge at 200 us |
| VALID | 200 us after EN | t_valid_margin_us, its time after the wake-up |

Wake-up, gain and power count from EN's rise at the macro's pin. The power-down current is the mean over the last fifth of the power-down, up to the CK1 edge that raises EN. The macro is powered down from the operating point on, so this current carries no tail from an earlier run.

### Logic benches and flow

The logic bench (`python3 -m sucra.bench logic`) first runs the model's block benches at its corner, then two checks of sucra_ctrl. It runs at tt for the reference and the reset test, and at ss_cold for the settling count, where the model wakes slowest.

- `tb/sucra_ctrl_bench.sv` runs sucra_ctrl with the real-number model in Verilator from fixed seeds, once for each input of +1, -1, +5 and -5 mV. EN_REQ moves at arbitrary phases of CK1, with low pulses shorter and longer than a period, trim writes, mode writes while EN is low and high, and resets. At every CK1 edge it compares EN, TRIM, VALID, RRL_EN and RRL_RUN with a reference of the rule written apart from the RTL (`mismatches`), and it counts every VALID-high period, from the one that ends at VALID's rise, in which the model's period average is outside 0.5% of its final value (`unsettled`). It prints their sum as `failures`.
- `tb/sucra_ctrl_reset.sv` holds RST_N low in Icarus and releases it with the other inputs at 0 and at 1. It prints `unknown_outputs`, the count of the eight output bits that are x or z in reset, just after the release and three CK1 edges later.

`flow/run.py` runs the kit's stock OpenROAD flow (ORFS, sky130hd) on sucra_ctrl with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95), a 5% derate in the SDC and the 50 us CK1 period, and prints the worst setup and hold slack, the same for register-to-register paths alone, and the routing DRC and antenna violations. EN_REQ has no hold check, since it arrives at any phase, and RST_N is a false path, since the synchroniser releases it. The worst hold path is between the two synchroniser registers.

## Real-number model

`model/sucra_model.sv` is a real-number model of the macro at one corner, run in Verilator at a fixed 10 ns step with `model/harness.cpp`. Its sections follow the amplifier.

- The bias current rises after EN with its start-up time constant, and READY follows after its delay.
- Until READY plus a recovery time, the output stage is off and OUT is released, decaying through the load toward VSS.
- The loop then takes OUT with its slow state at the level where the transistor loop takes it. The slow state settles toward the static curve gain v + poly2 v^2 + poly3 v^3 through the slower closed-loop pole and winds no further than the swing clamps. OUT follows it through the faster pole, with the closed loop's zero adding t_zero times the slow state's rate, within the swing clamps and a rising slew limit.
- The chop ripple is a 20 kHz triangle from CK1's rising edge, and the residual offset adds to the input.
- With RRL_EN high and RRL_RUN high the ripple falls by 1 - a_rrl each chop period, and the converging correction adds its baseband term -(T/4) de/dt to the input. RRL_EN low resets the correction, and with both ports left at 0 the model is the amplifier without the RRL.

The model bench (`python3 -m sucra.bench model`) takes every parameter from block benches at the corner, then runs the transistor wake-ups and the model's wake-ups with the same EN time and input.

| parameters | bench | measurement |
|---|---|---|
| f_slow, f_fast, t_zero | `closed_loop`, .ac at gain 100, choppers held in each phase | two real poles and a zero fitted to the closed-loop response up to 30 times its -3 dB frequency |
| gain, poly2, poly3 | `closed_loop`, .dc of the bridge input | cubic fit within 0.6 V of output |
| tau_bias, t_ready | `startup`, EN step | IBTEST's 95% time over ln 20, and READY at VDD/2 |
| t_recover, y_recover, slew_rise | `startup`, the same run at zero input | the last moment after READY at which OUT sits at its lowest level, the slow tail fitted back to that moment, and the fastest rise over 0.25 us as the loop takes OUT from VSS with its integrator held |
| clamp_high, clamp_low, tau_release, vref | `step`, input steps into both clamps, then 5 mV, then EN falls | clamp means, log-linear decay of the released OUT |
| ripple, triangle, offset | `offset` | largest peak-to-peak within a period, the signed height of the best-fitting triangle, and the mean over 300 to 400 us |
| a_rrl | `rrl_factor`, the loop from reset against 20 nA of chopped offset with EN and the loop's pins driven directly | the per-period factor of the ripple's decay over 10 periods |

The slew limit is read where OUT leaves VSS with the integrator unwound, since the slope of a step out of a clamp is the dominant pole's. No step at gain 100 makes OUT fall without winding the loop, so the fall has no limit beyond the poles.

It prints `wake_error_pct` = 100 |t_model - t_transistor| / t_transistor, `rms_error_mv`, the RMS difference of the two period-averaged traces over the first 200 us after EN, the same two figures at -5 mV (`wake_error_negative_pct`, `rms_error_negative_mv`), and `thd_dbc` from a 200 ms model record of a 100 Hz, 1 Vpp output (FFT over 20 whole periods, harmonics 2 to 10). The -5 mV wake-up runs on a copy of the wakeup deck with EN driven at the CK1 edge where sucra_ctrl raised it, since Icarus starts only once in an ngspice process. A third copy with the loop selected from reset, RRL_EN raised in the power-down and RRL_RUN at the second CK1 edge after EN, gives `wake_error_rrl_pct` and `rms_error_rrl_mv`. The recovery is measured rather than taken from the large step, because the holds on X1 and X2 release the loop near the state of a zero input, while a step from a wound-up loop starts it at VSS and settles far later (`doc/failures.md`).

The model's THD is the static part of the distortion, from a cubic swept with the choppers held. `make thd` runs a 20 ms transient of a 100 Hz, 5 mV sine on the transistors at tt and at ff, 1.62 V, 105 C, outside CI, and records the period-averaged THD in `doc/thd.md`.

`make model` runs the model bench at tt and plots the wake-ups of both signs in `build/runs/model/model_wakeup_tt.png`. The datasheet's plot below is the same from the last sign-off run. `make model-fault` runs the model bench at ss_cold, tt and ff_hot on the tree and on a copy with the planted Cm1 fault, outside CI, and records in `doc/model_fault.md` that the model's wake-up moves with the transistors' (+80.9 against +82.5 us at ss_cold).

![Wake-up of transistors and model at tt](doc/datasheet_wakeup.png)

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: sucra_core, sucra_amp23, sucra_bias, sucra_clk, sucra_divider, sucra_rrl |
| `spice/` | the levels above: sucra_amp (all leaves but the divider) and sucra (the macro) |
| `benches/` | ngspice decks and the macro testbench fixture |
| `sucra/` | compensation sizing, trim, measurements, model parameters, bench runner, model and logic runners, datasheet and plots |
| `model/` | the real-number model and its Verilator harness |
| `rtl/`, `tb/` | sucra_ctrl and its Verilator and Icarus benches |
| `flow/` | the stock OpenROAD flow script for sucra_ctrl with its configuration and constraints |
| `layout/` | the Magic script of each leaf, the procedures they share and the plot script |
| `signoff/` | the sign-off configurations, the locked limits, the pending list and the crossing corners |
| `tests/` | pytest, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| `doc/` | datasheet, design review, failure notes and plots |
