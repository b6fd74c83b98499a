# Model records

Written by scripts/model_records.py (`make model-records`) at commit 7e63fc6, from the model's
parameters of `signoff sim signoff/balnest.toml model --corner tt` and the transistor points of the settle
bench at the same corner. Do not edit.

## Settling against load

1% settling of a 0.3 V output step, the worse of up and down.

| Load | Economy, model (us) | Economy, transistors (us) | Fast, model (us) | Fast, transistors (us) |
|---|---|---|---|---|
| 0.1 nF | 9.545 | 9.795 | 1.199 | 1.226 |
| 0.22 nF | 21.3 |  | 2.68 |  |
| 0.47 nF | 45.8 |  | 5.765 |  |
| 1 nF | 97.7 | 101.9 | 12.31 | 12.67 |
| 2.2 nF | 215.2 |  | 27.12 |  |
| 4.7 nF | 460.1 | 479.3 | 57.99 | 59.7 |
| 10 nF | 979.2 |  | 123.4 |  |

## Input noise

Input-referred density, divider included; the transistor column is the fast-range noise bench.

| Frequency (Hz) | Economy, model (nV/rtHz) | Fast, model (nV/rtHz) | Fast, transistors (nV/rtHz) |
|---|---|---|---|
| 1 | 8912 | 9404 |  |
| 10 | 2820 | 2974 | 3013 |
| 100 | 899.1 | 941.2 | 956.3 |
| 1000 | 306.1 | 300.1 | 306.1 |
| 10000 | 149.1 | 102.3 | 105.2 |
| 100000 | 122.8 | 49.98 | 52.25 |
| 1e+06 | 119.8 | 41.26 | 43.36 |

Plots: doc/model_settling.png and doc/model_noise.png, from the same runs.
