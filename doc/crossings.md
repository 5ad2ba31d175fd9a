# Crossings and the long mismatch run

Sign-off holds every row at ss_cold, tt and ff_hot. The specification's ranges allow other crossings of process, supply, temperature and passives, and we run each bench once at each of them outside CI. The corners are defined in `signoff/crossings/sucra.toml`, which includes the sign-off configuration, so every row is judged there too.

## Crossings

`make crossings` ran on 2026-12-22 on the extracted core (Magic's C-only extraction of sucra_core, the other leaves as schematics), after the first stage was raised for noise and the holds were moved, and logged to `build/runs/crossings.log`. Each bench plays the tester's trim at 27 C and 1.8 V at the crossing's process first. Every row that these benches print was met at every crossing. Rows held at tt alone print as missed at a crossing, and judge nothing there.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 105 C | high |

| crossing | phase margin (deg) | noise (nV/rtHz) | offset (uV) | ripple (mV) | wake-up +5 mV (us) | wake-up -5 mV (us) | VALID margin (us) | gain | power (uW) | power-down (nA) | wake-up after ramp (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | 74.7 | 54.8 | 0.2 | 1.6 | 129.7 | 125.2 | 70.3 | 100.02 | 157 | 1.2 | 65.2 |
| fs | 69.8 | 54.7 | 1.6 | 1.4 | 126.2 | 132.3 | 67.7 | 99.97 | 170 | 1.5 | 66.0 |
| ff_hot_low | 69.0 | 62.6 | 5.6 | 1.3 | 110.0 | 124.0 | 76.0 | 99.83 | 162 | 21.8 | 54.7 |
| ss_cold_high | 72.5 | 47.9 | 1.1 | 1.8 | 145.7 | 136.8 | 54.3 | 100.00 | 163 | 0.8 | 72.3 |
| ss_hot_low | 71.8 | 64.8 | 7.5 | 1.2 | 135.8 | 152.5 | 47.5 | 99.85 | 168 | 5.3 | 66.9 |
| ss_cold_passives_low | 60.7 | 50.5 | 3.3 | 1.2 | 124.2 | 125.8 | 74.2 | 99.92 | 125 | 0.5 | 61.5 |
| ff_hot_passives_high | 67.4 | 61.5 | 1.5 | 1.7 | 137.0 | 134.1 | 63.0 | 100.07 | 205 | 23.7 | 70.9 |

The ripple is the one without mismatch, so it is the chopping edges alone. The VALID margin is the smaller of the two signs. The offset with a 1 us clock gap was at most 14.1 uV, and the trim error at most 2.4%. The noise row `noise_hot_slow` runs every crossing at 1.62 V and 105 C as well, and gave 62.6 to 64.8 nV/rtHz there.

The noisiest crossing is still ss at 1.62 V and 105 C, now 64.8 against 80 nV/rtHz, where the first drawn core gave 79.9. The first stage runs at 1.4 times its old current, and the compensation capacitors grew with it, so GBW and the wake-up held. The slowest wake-up is -5 mV at that crossing, 152.5 us.

The start-up column is left out here, since the startup bench was rebuilt on the real bias current after this run; its figures at the sign-off corners are in the README.

## Crossings with the ripple-reduction loop

`make crossings` ran again on 2026-12-22 on commit e1f5968, on the extracted core with port C and the loop's leaf as a schematic, and `signoff sim signoff/crossings/sucra.toml wakeup_rrl offset_rrl rrl_factor noise_rrl --samples 0` ran the mode's benches at the same seven crossings. No row printed by these benches missed at any crossing.

| figure | worst over the seven crossings | where |
|---|---|---|
| follower phase margin | 60.7 deg | ss_cold_passives_low |
| noise, loop off / loop selected | 64.8 / 65.1 nV/rtHz | ss_hot_low |
| wake-up +5 / -5 mV | 145.9 / 152.5 us | ss_cold_high / ss_hot_low |
| VALID margin, -5 mV | 47.5 us | ss_hot_low |
| ripple without mismatch | 1.65 mV | ff_hot_passives_high |
| wakeup_rrl, every wake-up and the recovery | 159.4 us | ss_hot_low |
| loop factor a | 0.192 | ss_hot_low |

The table above this section is from the run before the loop.

## Long mismatch run

`make mc SAMPLES=30` ran the offset and wakeup benches over 30 fixed-seed samples at tt on 2026-12-22, on the extracted core, and logged to `build/runs/mc.log`. CI runs the first 10 of them.

| figure | range over 30 samples | sigma | limit |
|---|---|---|---|
| residual offset | 0.9 to 39.0 uV | 10.4 uV | 150 uV |
| chop ripple | 3.2 to 100.6 mV | 22.1 mV | 150 mV |
| gain | 98.98 to 100.91 | 0.41 | 99 to 101 |
| wake-up, +5 mV | 124.2 to 131.4 us | 1.7 us | 200 us |

One sample of the 30, sample 13, gives a gain of 98.98, under the 99 of the own row `gain_mc`, which CI judges over the first 10 samples. Its residual offset is the run's worst, 39.0 uV, and the gain is the final value over the 5 mV input, so that offset alone moves it by 0.78%. The offset row itself holds with a wide margin. We list this as a miss of the long run, not of sign-off.

The same command runs the rows at 1.62 V too. At tt and 1.62 V the residual offset over the 30 samples ran from 1.2 to 43.3 uV (sigma 11.4 uV) and the ripple up to 97.8 mV. A first run of this command stopped in eight of those 30 offset runs with a Python error, because the bench code was edited while it ran. The figures above are from a second, complete run.
