# Supply tone with the choppers running

This file is written by `make psrr-tone` (sucra/psrr.py) from `signoff sim signoff/sucra.toml psrr_tone_1k psrr_tone_20k1 --corner tt --samples 0` at commit 37d8cd7, on the extracted core, other leaves schematics. Edit the generator, not this file.

A tone of 10 mV rides on the macro's VDD pin alone, with the input shorted and the choppers running at 20 kHz. We read the amplitude of the output averaged over whole chop periods at the tone and at its beat with the chop clock, over 10 ms from 0.5 ms after EN. The rejection is input-referred, the tone's amplitude over the output amplitude divided by the gain of 100.

| tone on VDD | read at | period-averaged output | rejection |
|---|---|---|---|
| 1 kHz | 1 kHz, the tone | 9.56 uV | 100.4 dB |
| 1 kHz | 19 kHz, the beat with the chop clock | 0.159 uV | 136.0 dB |
| 20.1 kHz | 20.1 kHz, the tone | 3.36 uV | 109.5 dB |
| 20.1 kHz | 100 Hz, the beat with the chop clock | 9.17 uV | 100.8 dB |
