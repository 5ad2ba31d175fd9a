# Model bench under the Cm1 fault

This file is written by `make model-fault` (sucra/model_fault.py) from `signoff sim signoff/sucra.toml model --corner ss_cold,tt,ff_hot --samples 0 -j 2`, run once on the tree and once on a copy with tests/faults/cm1_twice_area.patch applied, at commit 2a8320a, on the extracted core, other leaves schematics. Edit the generator, not this file.

The planted fault draws Cm1 at twice its area, so the gain-100 loop slows and is shaped by a zero. We run the whole model bench on the faulted copy at every corner, block benches included, and compare its wake-up with the transistors' and with the same runs on the tree. Each pair of figures gives the transistors first and the model second, except the loop's figures, which give the tree first and the fault second.

| corner | slow pole | zero's time constant | wake-up, tree | wake-up, fault | moved by the fault | model error, fault | wake-up at -5 mV, fault | RMS of the traces, fault |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 8.29 / 4.63 kHz | 0.36 / 0.93 us | 148.3 / 148.0 us | 230.9 / 228.9 us | +82.5 / +80.9 us | 0.84% | 226.1 / 225.9 us | 16.2 mV |
| tt | 10.18 / 5.66 kHz | 0.45 / 1.68 us | 127.6 / 127.8 us | 197.3 / 197.7 us | +69.7 / +69.8 us | 0.20% | 186.4 / 188.3 us | 35.3 mV |
| ff_hot | 12.08 / 6.67 kHz | 0.43 / 0.92 us | 112.8 / 113.6 us | 173.7 / 173.8 us | +60.9 / +60.2 us | 0.07% | 156.6 / 158.4 us | 20.5 mV |
