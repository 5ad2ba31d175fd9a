# Distortion of the transistors

This file is written by `make thd` (sucra/thd.py) from `signoff sim signoff/sucra.toml thd --corner tt --samples 0` and `signoff sim signoff/sucra.toml thd --corner ff_hot --at vdd=1.62 --samples 0` at commit e77a7ef, on the extracted core, other leaves schematics. Edit the generator, not this file.

A sine of 5 mV amplitude at 100 Hz drives the bridge, with the choppers running at 20 kHz and the output loaded by 50 pF and 300 kOhm. We average the output over whole chop periods, as the ADC does, and take the spectrum of those averages over two whole signal periods from 0.5 ms after EN. The THD sums the harmonics up to the tenth against the fundamental. The gain is the fundamental at the output over the sine measured at the pins.

| corner | process | VDD | temperature | gain | second harmonic | third harmonic | THD |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | 100.02 | -82.0 dBc | -89.9 dBc | -81.3 dBc |
| ff_hot | ff | 1.62 V | 105 C | 99.96 | -83.8 dBc | -84.0 dBc | -80.7 dBc |

The model bench's THD comes from the closed-loop static curve, a cubic swept with the choppers held, so it is the static part of these figures and misses the choppers' dynamic harmonics.
