# Model records

Written by scripts/model_records.py (`make model-records`) at commit 4772388, from the model's
parameters of `signoff sim signoff/balnest.toml model --corner tt` and the transistor points of the settle
bench at the same corner. Do not edit.

## Settling against load

1% settling of a 0.3 V output step, the worse of up and down.

| Load | Economy, model (us) | Economy, transistors (us) | Fast, model (us) | Fast, transistors (us) |
|---|---|---|---|---|
| 0.1 nF | 7.555 | 7.685 | 1.183 | 1.137 |
| 0.22 nF | 16.93 |  | 2.655 |  |
| 0.47 nF | 36.46 |  | 5.715 |  |
| 1 nF | 77.84 | 79.99 | 12.2 | 12.39 |
| 2.2 nF | 171.5 |  | 26.88 |  |
| 4.7 nF | 366.7 | 377.7 | 57.47 | 58.6 |
| 10 nF | 780.6 |  | 122.3 |  |

## Input noise

Input-referred density, divider included; the transistor column is the fast-range noise bench.

| Frequency (Hz) | Economy, model (nV/rtHz) | Fast, model (nV/rtHz) | Fast, transistors (nV/rtHz) |
|---|---|---|---|
| 1 | 8877 | 9238 |  |
| 10 | 2810 | 2921 | 2960 |
| 100 | 895.6 | 924.6 | 939.6 |
| 1000 | 304.9 | 294.8 | 300.6 |
| 10000 | 148.5 | 100.6 | 102.7 |
| 100000 | 122.3 | 49.32 | 49.92 |
| 1e+06 | 119.4 | 40.79 | 41 |

Plots: doc/model_settling.png and doc/model_noise.png, from the same runs.
