# Crossings and the long mismatch run

Sign-off holds every row at ss_cold, tt and ff_hot. The specification's ranges allow other crossings of process, supply, temperature and passives, and we run each bench once at each of them outside CI. The corners are defined in `signoff/crossings/sucra.toml`, which includes the sign-off configuration, so every row is judged there too.

## Crossings

`make crossings` ran on 2026-12-22 on commit f20db44, with every leaf drawn and simulated from its extracted layout (Magic's C-only extraction of each leaf alone), and logged to `build/runs/crossings.log`. It runs each bench once at each crossing without mismatch, the ripple-reduction loop's benches too. Each bench plays the tester's trim at 27 C and 1.8 V at the crossing's process first. Every row that these benches print was met at every crossing.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 105 C | high |

| crossing | phase margin (deg) | noise (nV/rtHz) | offset (uV) | ripple (mV) | wake-up +5 mV (us) | wake-up -5 mV (us) | VALID margin (us) | gain | power (uW) | power-down (nA) | wake-up after ramp (us) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | 73.6 | 54.5 | 0.6 | 1.35 | 132.5 | 130.9 | 67.5 | 100.04 | 160 | 2.1 | 66.2 | 4.34 |
| fs | 68.8 | 54.6 | 2.3 | 1.29 | 131.4 | 136.8 | 63.2 | 99.97 | 169 | 2.3 | 67.6 | 10.19 |
| ff_hot_low | 69.9 | 63.3 | 5.8 | 0.92 | 115.8 | 131.6 | 68.4 | 99.84 | 159 | 23.6 | 57.9 | 4.34 |
| ss_cold_high | 71.1 | 47.8 | 0.8 | 1.53 | 151.0 | 143.4 | 49.0 | 100.02 | 163 | 1.9 | 74.3 | 4.51 |
| ss_hot_low | 70.1 | 64.6 | 5.3 | 0.96 | 140.7 | 157.9 | 42.1 | 99.90 | 169 | 6.4 | 69.1 | 5.45 |
| ss_cold_passives_low | 62.6 | 51.1 | 2.9 | 0.95 | 130.7 | 136.6 | 63.4 | 99.94 | 123 | 1.3 | 65.6 | 14.85 |
| ff_hot_passives_high | 64.8 | 61.4 | 0.9 | 1.61 | 141.8 | 138.6 | 58.2 | 100.07 | 205 | 25.4 | 73.1 | 3.21 |

The ripple is the one without mismatch, so it is the chopping edges alone. The VALID margin is the smaller of the two signs. The offset with a 1 us clock gap was at most 5.8 uV, and the trim error at most 1.75%. The noise row `noise_hot_slow` runs every crossing at 1.62 V and 105 C as well, and gave 63.2 to 64.8 nV/rtHz there.

The two tightest figures of the run before every leaf was drawn stay the tightest:

- The noise at ss, 1.62 V, 105 C with high passives (ss_hot_low) is 64.6 nV/rtHz against 80, where the run with only the core drawn gave 64.8.
- The follower's phase margin at ss with low passives (ss_cold_passives_low) is 62.6 degrees against 50, where that run gave 60.7.

The drawn bias starts more slowly than its schematic. The start-up is 14.85 us at ss_cold_passives_low, as at ss_cold, and 10.19 us at fs, against 20 us. The sign-off run with only the core drawn gave 4.59 us at ss_cold (doc/design_review.rst, L6).

With the loop the crossings gave:

| crossing | wakeup_rrl (us) | loop factor a | noise, loop selected (nV/rtHz) | ripple with the loop (mV) | offset with the loop (uV) |
|---|---|---|---|---|---|
| sf | 143 | 0.251 | 54.7 | 0.94 | 1.2 |
| fs | 144 | 0.236 | 54.8 | 0.73 | 1.7 |
| ff_hot_low | 142 | 0.265 | 63.6 | 0.61 | 3.2 |
| ss_cold_high | 151 | 0.218 | 48.0 | 0.95 | 0.5 |
| ss_hot_low | 164 | 0.191 | 64.9 | 0.68 | 2.5 |
| ss_cold_passives_low | 145 | 0.216 | 51.4 | 0.60 | 2.4 |
| ff_hot_passives_high | 147 | 0.239 | 61.7 | 1.14 | 1.6 |

wakeup_rrl is the slowest of its wake-ups and its recovery. The ripple and offset with the loop are offset_rrl's, without mismatch.

## Long mismatch run

`make mc SAMPLES=30` ran the offset, wakeup, gain_slope, offset_rrl and wakeup_rrl benches over 30 fixed-seed samples at tt on 2026-12-22, on commit f20db44 with every leaf extracted, and logged to `build/runs/mc.log`. CI runs the first 10 of them.

| figure | range over 30 samples | sigma | limit |
|---|---|---|---|
| residual offset | 2.5 to 58.5 uV | 17.2 uV | 150 uV |
| chop ripple | 3.1 to 63.6 mV | 17.4 mV | 150 mV |
| gain, final value over 5 mV | 98.54 to 101.71 | 0.64 | 99 to 101 (own row) |
| gain slope from +5 and -5 mV | 99.20 to 100.73 | 0.31 | 99 to 101 (own row) |
| wake-up, +5 mV | 129.2 to 136.8 us | 1.9 us | 200 us |
| ripple with the loop | 0.9 to 17.1 mV | 4.0 mV | 30 mV (own row) |
| residual offset with the loop | 2.9 to 57.3 uV | 16.7 uV | 150 uV (own row) |
| every wake-up with the loop | 142.3 to 146.4 us | 1.1 us | 200 us (own row) |

Four samples of the 30 (4, 15, 19 and 30) give a gain outside 99 to 101, and sample 4 is among the first 10, so the own row `gain_mc` stays pending. Each of the four has 49 to 58 uV of residual offset, which moves a gain read as the final value over 5 mV by 1 to 1.2%, and a slope between 99.70 and 100.73. The offset row itself holds with a wide margin. At tt and 1.62 V the residual offset over the 30 samples ran from 1.2 to 63.5 uV (sigma 19.1 uV) and the ripple up to 62.1 mV.

The residual offset's sigma is 17.2 uV, where the 30 samples on the extracted core with the other leaves as schematics gave 10.4 uV. Runs of the 10 samples at tt with one leaf at a time taken back to its schematic gave a worst offset of 20.1 uV with only the core extracted, and 21.1 uV with every leaf but the bias extracted, against 55.8 to 56.5 uV with the stages, the divider, the clock or the loop taken back. The drawn bias therefore raises the residual offset. We have not found how, and the row holds at 58.5 uV against 150 uV (doc/design_review.rst, L7).
