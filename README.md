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

Every figure below comes from the schematics (xschem netlists with junction areas and estimated wire loads, no layout yet), each run as `signoff sim signoff/sucra.toml BENCH --corner CORNER`, with the code that the tester trims at 27 C and 1.8 V at that process corner. Mismatch figures are the fixed-seed run of 10 samples at tt.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| residual offset, no mismatch | at most 150 uV | 0.08 uV | 0.84 uV | 1.78 uV | offset |
| residual offset, mismatch run | at most 150 uV | 65.7 uV worst, 20.1 uV sigma | | | offset |
| chop ripple, mismatch run | at most 150 mV | 59.1 mV worst | | | offset |
| residual offset with a 1 us gap, mismatch run | at most 150 uV | 65.6 uV worst | | | offset_long_gap |
| follower phase margin | at least 50 deg | 73.5 deg | 66.5 deg | 73.2 deg | follower |
| follower unity-gain frequency | | 886 kHz | 817 kHz | 853 kHz | follower |
| wake-up to 0.5% | at most 200 us | 138 us | 150 us | 122 us | wakeup |
| gain | 99 to 101 at tt, 98 to 102 | 99.995 | 100.01 | 99.94 | wakeup |
| input noise at 20 kHz | at most 80 nV/rtHz | 63.0 | 56.4 | 71.9 | noise |
| bias current after trim | within 6% | 0.21% (code 8) | 1.14% (code 11) | 2.44% (code 5) | trim |
| bias start-up | at most 20 us | 1.8 us | 3.2 us | 1.3 us | startup |
| enabled power | at most 300 uW at tt | 153 uW | 114 uW | 199 uW | wakeup |
| power-down current (stretch) | at most 200 nA at ff_hot | 2.9 nA | 1.7 nA | 15.0 nA | wakeup |
| model wake-up against transistors | within 15% | not built | | | model |
| THD from the model (stretch) | at most -60 dBc | not built | | | model |

The control logic, the real-number model and the drawn core are not built yet, so `signoff run` ends in SIGNOFF OPEN with their rows in `signoff/pending`. One 400 us transient of the whole macro at tt takes about 11 s of CPU time.

![Wake-up at tt](doc/wakeup_tt.png)

The plot shows OUT - VREF and its period average after EN rises, from the wakeup bench at tt on the schematics (`make sim`).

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
| `make mc` | the offset bench with its fixed-seed mismatch run |
| `make test` | pytest, `signoff run` and the pending list |
| `make layout`, `make lvs`, `make pex`, `make model`, `make datasheet` | not built yet; they say so and fail |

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

The tester holds IBTEST at VDD/2 at 27 C and 1.8 V, reads the current at mid code 8, applies code = round((1.02 Itarget / Imid - 0.70) / 0.04) clamped to 0 to 15, and measures again. `sucra/trim.py` holds this procedure, and every bench plays it first in the same ngspice session, so a mismatch sample keeps its draw.

## Control logic

sucra_ctrl is not built yet. It will hold the trim code (reset value 8), pass EN_REQ to EN and raise VALID to the ADC. VALID must rise only after four whole chop periods counted from the chop period start at which EN was registered, and it must clear whenever EN falls, so that a short power-down between clock edges cannot leave it high through a restart. Its bench will drive EN_REQ at arbitrary phases and with short low pulses.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: sucra_core, sucra_amp23, sucra_bias, sucra_clk, sucra_divider |
| `spice/` | the levels above: sucra_amp (all leaves but the divider) and sucra (the macro) |
| `benches/` | ngspice decks and the macro testbench fixture |
| `sucra/` | compensation sizing, trim, measurements, bench runner and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, `tests/faults/` for planted faults |
| `doc/` | design review, failure notes and plots |
