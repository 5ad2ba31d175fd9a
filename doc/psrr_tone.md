# Supply tone with the choppers running

This file is written by `make psrr-tone` (sucra/psrr.py) from `signoff sim signoff/sucra.toml psrr_tone_1k psrr_tone_20k1 --corner tt --samples 0` at commit 6297896, on the extracted core, other leaves schematics. Edit the generator, not this file.

A tone of 10 mV rides on the macro's VDD pin alone, with the input shorted and the choppers running at 20 kHz. We read the amplitude of the output averaged over whole chop periods at the tone and at its beat with the chop clock, over 10 ms from 0.5 ms after EN. The rejection is input-referred, the tone's amplitude over the output amplitude divided by the gain of 100.

| tone on VDD | read at | period-averaged output | rejection |
|---|---|---|---|
| 1 kHz | 1 kHz, the tone | 20.7 uV | 93.7 dB |
| 1 kHz | 19 kHz, the beat with the chop clock | 0.0492 uV | 146.2 dB |
| 20.1 kHz | 20.1 kHz, the tone | 1.67 uV | 115.5 dB |
| 20.1 kHz | 100 Hz, the beat with the chop clock | 2.33 uV | 112.7 dB |
