# sucra

sucra is a chopper-stabilized instrumentation amplifier with a fixed gain of 100 and a trimmed bias, built as a SKY130 hard macro for duty-cycled pressure and strain transmitters. It runs from 1.62 to 1.98 V over -40 to 105 C. Its main figure is wake-up: from power-down, the output averaged over whole 20 kHz chop periods settles to 0.5% within 200 us.

The input stage is a chopped differential difference amplifier. The bridge drives one nfet_01v8_lvt pair and the feedback divider the other, both summed in a folded cascode whose folding and mirror nodes are chopped too. A second stage and a class-A third stage are compensated by damping-factor control, with a feed-forward transconductor and a Type II network from OUT back to X1. A beta-multiplier bias with start-up, boost and a 4-bit trim DAC feeds every stage.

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
       |   | sucra_core                   |    +---------------------------------+   |
       |   +------------------------------+                                          |
       +---------------- sucra_divider: 99:1 res_high_po, OUT -> FB -> VREF <--------+
```

## Results

Every figure below comes from the extracted layout of sucra_core (Magic's C-only extraction) with the other four leaves as schematics (xschem netlists with junction areas and estimated wire loads). They were run together as `signoff sim signoff/sucra.toml trim startup follower noise offset offset_long_gap wakeup wakeup_ramp --corner ss_cold,tt,ff_hot`, each bench with the code that the tester trims at 27 C and 1.8 V at that process corner. Mismatch figures are the fixed-seed run of 10 samples, as CI runs them.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| residual offset, no mismatch | at most 150 uV | 1.2 uV | 1.6 uV | 1.8 uV | offset |
| residual offset, mismatch run at tt | at most 150 uV | 39.6 uV worst | | | offset |
| chop ripple, mismatch run at tt | at most 150 mV | 84.1 mV worst | | | offset |
| residual offset with a 1 us gap, mismatch run at tt | at most 150 uV | 39.6 uV worst | | | offset_long_gap |
| follower phase margin | at least 50 deg | 66.2 deg | 60.8 deg | 64.7 deg | follower |
| follower unity-gain frequency | | 828 kHz | 726 kHz | 869 kHz | follower |
| wake-up to 0.5% | at most 200 us | 104.8 us | 120.1 us | 108.7 us | wakeup |
| gain | 99 to 101 at tt, 98 to 102 | 99.99 | 99.99 | 99.96 | wakeup |
| gain, mismatch run at tt | 99 to 101 | 99.22 to 100.10 | | | wakeup |
| gain at 1.62 V | 99 to 101 at ff_hot | | | 99.65 | wakeup |
| residual offset at 1.62 V, mismatch run | at most 150 uV at ff_hot | | | 56.2 uV worst | offset |
| input noise at 20 kHz | at most 80 nV/rtHz | 66.5 | 61.0 | 74.2 | noise |
| bias current after trim | within 6% | 0.21% (code 8) | 1.14% (code 11) | 2.44% (code 5) | trim |
| bias start-up | at most 20 us | 1.8 us | 3.2 us | 1.3 us | startup |
| wake-up after a 1 ms supply ramp, from VDD final | at most 200 us | 66.6 us | 78.4 us | 61.8 us | wakeup_ramp |
| enabled power | at most 300 uW at tt | 153 uW | 114 uW | 199 uW | wakeup |
| power-down current (stretch) | at most 200 nA at ff_hot | 3.2 nA | 2.0 nA | 18.5 nA | wakeup |
| model wake-up against transistors | within 15% | not built | | | model |
| THD from the model (stretch) | at most -60 dBc | not built | | | model |

The specification's crossings and a 30-sample mismatch run were run on the schematics outside CI, and `doc/crossings.md` records them. Every row held there too, with noise at ss, 1.62 V and 105 C the tightest figure (79.2 nV/rtHz).

The control logic and the real-number model are not built yet, so `signoff run signoff/sucra.toml` ends in SIGNOFF OPEN with their rows in `signoff/pending`. One 400 us transient of the whole macro at tt takes about 12 s of CPU time.

## Layout

The input stage sucra_core is drawn by `layout/sucra_core.tcl` with the kit's Magic device generators. The four input devices are split into four units each on two rows, ABBA along each row and mirrored between rows with both ports interleaved, and the tails sit in rows of their own above and below with the same centre. The PMOS source stacks and the NMOS mirror stacks are interleaved alike, and the choppers sit beside the pairs with the same wiring for both sides. `signoff run signoff/sucra_core.toml` passes with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and the follower's phase margin on the extracted core. Its area is 38,068 um2 and its wiring adds 4,268 fF (from that run).

![Layout of sucra_core](doc/sucra_core_layout.png)

![Wake-up at tt](doc/wakeup_tt.png)

The plot shows OUT - VREF and its period average after EN rises, from the wakeup bench at tt with the extracted core (`make sim`).

## Running it

On a fresh machine of the chip kind (ngspice, xschem and the SKY130 kit under `$PDK_ROOT`), from the checkout:

```
python3 -m pip install pytest numpy matplotlib && make sim
make test
```

`make test` runs pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. It is what CI runs through `.ci/run`.

The project needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| target | what it does |
|---|---|
| `make netlist` | netlists the five leaf schematics into `build/xschem/` |
| `make sim` | wake-up bench at tt and its plot |
| `make trim CORNER=ss` | the tester's trim at one process corner (tt, ss or ff) |
| `make corners` | every bench at ss_cold, tt and ff_hot, logged to `build/runs/corners.log` |
| `make mc SAMPLES=30` | the offset and wakeup benches over a fixed-seed mismatch run at tt (10 samples by default) |
| `make crossings` | every bench once at the specification's crossings, outside CI (`doc/crossings.md`) |
| `make sizing`, `make sizing-check` | regenerate `sucra/operating_points.py` from the follower bench at each corner and print the solved network, or check that the committed table is current |
| `make layout`, `make lvs`, `make pex` | draw sucra_core with `layout/sucra_core.tcl`, then LVS and the C-only extraction (`signoff extract`) |
| `make layout-png` | the layout plot in `doc/sucra_core_layout.png` |
| `make test` | pytest, `signoff run` on both configurations and the pending list |
| `make model`, `make datasheet` | not built yet; they say so and fail |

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

The non-overlap range is the one the offset benches cover. The demodulator CHO and the mirror chopper CHM change phase at the rising edges of CK1 and CK2 with a make-before-break overlap of 7 to 17 ns made inside `sucra_clk`, so the length of the gap does not reach the offset.

## Production trim

The tester holds IBTEST at VDD/2 at 27 C and 1.8 V, reads the current at mid code 8, computes code = round((1.02 Itarget / Imid - 0.70) / 0.04), applies it and measures again. A part whose code falls outside 0 to 15 cannot be trimmed and is rejected, and the bench then exits non-zero. `sucra/trim.py` holds this procedure, and every bench plays it first in the same ngspice session, so a mismatch sample keeps its draw.

## Control logic

sucra_ctrl is not built yet. It will hold the trim code (reset value 8), pass EN_REQ to EN and raise VALID to the ADC. VALID must rise only after four whole chop periods counted from the chop period start at which EN was registered, and it must clear whenever EN falls, so that a short power-down between clock edges cannot leave it high through a restart. Its bench will drive EN_REQ at arbitrary phases and with short low pulses.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: sucra_core, sucra_amp23, sucra_bias, sucra_clk, sucra_divider |
| `spice/` | the levels above: sucra_amp (all leaves but the divider) and sucra (the macro) |
| `benches/` | ngspice decks and the macro testbench fixture |
| `sucra/` | compensation sizing, trim, measurements, bench runner and plots |
| `layout/` | the Magic script of sucra_core and its plot script |
| `signoff/` | the sign-off configurations, the locked limits, the pending list and the crossing corners |
| `tests/` | pytest, `tests/faults/` for planted faults |
| `doc/` | design review, failure notes and plots |
