# Crossings and the long mismatch run

Sign-off holds every row at ss_cold, tt and ff_hot. The specification's ranges allow other crossings of process, supply, temperature and passives, and we run each bench once at each of them outside CI. The corners are defined in `signoff/crossings/sucra.toml`, which includes the sign-off configuration, so every row is judged there too.

## Crossings

`make crossings` ran on 2026-12-21 on the schematics, before sucra_core was drawn, and logged to `build/runs/crossings.log`. Each bench plays the tester's trim at 27 C and 1.8 V at the crossing's process first. Every row that these benches print was met at every crossing. Rows held at tt alone print as missed at a crossing, and judge nothing there.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 105 C | high |

| crossing | phase margin (deg) | noise (nV/rtHz) | offset (uV) | wake-up (us) | gain | power (uW) | power-down (nA) | wake-up after ramp (us) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| sf | 70.6 | 66.8 | 1.8 | 93.4 | 99.99 | 147 | 2.9 | 66.3 | 1.9 |
| fs | 65.6 | 65.4 | 0.8 | 113.6 | 100.00 | 159 | 3.1 | 65.9 | 1.7 |
| ff_hot_low | 66.1 | 76.6 | 13.1 | 123.6 | 99.68 | 153 | 17.0 | 58.0 | 1.8 |
| ss_cold_high | 67.9 | 56.8 | 0.3 | 75.9 | 100.03 | 152 | 2.2 | 71.2 | 1.9 |
| ss_hot_low | 68.0 | 79.2 | 6.7 | 159.7 | 99.87 | 157 | 6.2 | 68.3 | 2.1 |
| ss_cold_passives_low | 58.6 | 59.5 | 1.7 | 109.3 | 99.96 | 117 | 1.8 | 61.9 | 3.0 |
| ff_hot_passives_high | 63.6 | 75.3 | 1.5 | 134.9 | 100.01 | 193 | 17.6 | 73.0 | 1.2 |

The offset with a 1 us clock gap stayed within 0.1 uV of the offset above at every crossing, the trim error was at most 2.4%, and the chop ripple without mismatch was under 1 mV.

The tightest figure is the noise at ss, 1.62 V and 105 C, 79.2 against 80 nV/rtHz. Its .noise at 20 kHz puts 65% of the power in the thermal noise of the four input devices and 16% in the PMOS sources, with flicker noise under 1 nV/rtHz per device. Only more current in the input pairs would lower it.

Before the mends of the gain and the headroom, ff at 1.62 V and 105 C gave a gain of 98.77 and a mismatch offset of up to 135.8 uV, which is why that crossing has two rows of its own in sign-off (`gain_hot_low` and `offset_mc_hot_low`).

## Long mismatch run

`make mc SAMPLES=30` ran the offset and wakeup benches over 30 fixed-seed samples at tt on 2026-12-21, on the schematics, and logged to `build/runs/mc.log`. CI runs the first 10 of them.

| figure | worst of 30 | sigma | limit |
|---|---|---|---|
| residual offset | 41.0 uV | 10.1 uV | 150 uV |
| chop ripple | 88.4 mV | 26.7 mV | 150 mV |
| gain | 99.10 to 100.81 | 0.43 | 99 to 101 |
| wake-up | 114.3 us | 2.9 us | 200 us |

The 10-sample run at ff, 1.62 V and 105 C (`signoff sim signoff/sucra.toml offset --corner ff_hot --at vdd=1.62 --samples 10`) gave a worst offset of 41.2 uV and a worst ripple of 68.9 mV on the schematics.
