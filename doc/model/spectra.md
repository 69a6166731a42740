# Model noise and spectra

This page is written by `make spectra` (model/runs.py spectra) from the runs under build/model_runs; edit the script, not the page.

The model's input-referred noise density at tt comes from `.noise` on the model (ladder thermal noise and the OTA's white and flicker noise, fitted at this corner from the OTA's own `.noise` run).

| Gain | 10 Hz (nV/√Hz) | 100 Hz (nV/√Hz) | 1 kHz (nV/√Hz) | 10 kHz (nV/√Hz) | 100 kHz (nV/√Hz) |
|---|---|---|---|---|---|
| 4 | 787.4 | 254.7 | 96.9 | 61.9 | 57.3 |
| 8 | 708.4 | 227.7 | 82.7 | 48.4 | 43.5 |
| 16 | 668.8 | 213.9 | 74.9 | 40.0 | 34.6 |
| 32 | 649.0 | 207.0 | 70.8 | 35.1 | 29.3 |

A transient of 65536 points at 262.144 kS/s runs the tt model at gain 32 with a 4084.0 Hz sine at 0.9 of full scale (coherent, bin 1021) plus white dither of 20 µV rms drawn with seed 20261225. The model's own noise is silent in a transient, so the noise floor is the dither's.

| THD, harmonics 2 to 5 (dB) | SFDR (dB) | SNR (dB) |
|---|---|---|
| -98.1 | 96.1 | 62.0 |
