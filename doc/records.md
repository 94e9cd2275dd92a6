Written by `make records` (pohsib/records.py) from the model and enable runs under build/records at revision a4492e9.

# Long records from the model

The current error is the model's, fitted on the extracted core at each corner's process and passives and run over the whole operating area. Its temperature term was fitted at -40, 27 and 85 C, so the table interpolates between those. Each cell gives the output farthest from its nominal current. The model counts exactly 10 units in the fast range and 1 in the sleep range, so both ranges have the same relative error, and the ratio of the ranges is held by its own row. Figures at 3.6 V rest on sg13_hv models that state 3.3 V as their highest drain-source voltage. Nothing is trimmed.

Current error, fitted at tt, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +7.62 | +7.67 | +7.72 | +7.78 |
| -15 | +5.48 | +5.54 | +5.59 | +5.64 |
| 0 | +4.00 | +4.05 | +4.10 | +4.16 |
| 27 | +0.95 | +1.00 | +1.05 | +1.10 |
| 55 | -2.91 | -2.94 | -2.97 | -3.00 |
| 85 | -7.42 | -7.45 | -7.48 | -7.51 |

Current error, fitted at ss_cold, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +5.55 | +5.60 | +5.65 | +5.69 |
| -15 | +3.52 | +3.56 | +3.61 | +3.66 |
| 0 | +2.12 | +2.16 | +2.21 | +2.25 |
| 27 | -0.90 | -0.94 | -0.98 | -1.01 |
| 55 | -4.33 | -4.36 | -4.40 | -4.44 |
| 85 | -8.52 | -8.56 | -8.59 | -8.63 |

Current error, fitted at ff_hot, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +9.93 | +9.98 | +10.04 | +10.10 |
| -15 | +7.66 | +7.72 | +7.77 | +7.83 |
| 0 | +6.07 | +6.13 | +6.18 | +6.24 |
| 27 | +2.79 | +2.85 | +2.90 | +2.95 |
| 55 | -1.42 | -1.45 | -1.48 | -1.51 |
| 85 | -6.33 | -6.36 | -6.39 | -6.41 |

![Current error against temperature, from the model](records_current.png)

The charge error of a duty-cycled output is taken from the enable bench's settling on the extracted core. Each on-time is taken to start from the clamped core that the bench starts from, held for 2 us, so an off-time shorter than 2 us is not modelled. The charge after EN falls is left out. An on-time loses the charge that the settled current delivers in the lost time below, taken as the largest of the six outputs, so its error falls as one over the on-time. Each cell of the tables after it gives the output with the largest error.

| Corner | Range | Lost time (us) |
|---|---|---|
| tt | fast | 0.963 |
| tt | sleep | 1.109 |
| ss_cold | fast | 1.033 |
| ss_cold | sleep | 1.149 |
| ff_hot | fast | 0.984 |
| ff_hot | sleep | 1.147 |

Charge error per on-time, fast range, tt, % of the settled current

| Period | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|
| 10 us | -86.43 | -38.50 | -19.25 | not modelled |
| 20 us | -48.04 | -19.25 | -9.63 | -5.35 |
| 50 us | -19.25 | -7.70 | -3.85 | -2.14 |
| 100 us | -9.63 | -3.85 | -1.93 | -1.07 |
| 1 ms | -0.96 | -0.39 | -0.19 | -0.11 |
| 10 ms | -0.10 | -0.04 | -0.02 | -0.01 |

Charge error per on-time, sleep range, tt, % of the settled current

| Period | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|
| 10 us | -93.83 | -44.31 | -22.17 | not modelled |
| 20 us | -55.23 | -22.17 | -11.09 | -6.16 |
| 50 us | -22.17 | -8.87 | -4.44 | -2.46 |
| 100 us | -11.09 | -4.44 | -2.22 | -1.23 |
| 1 ms | -1.11 | -0.44 | -0.22 | -0.12 |
| 10 ms | -0.11 | -0.04 | -0.02 | -0.01 |

Charge error per on-time, fast range, ss_cold, % of the settled current

| Period | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|
| 10 us | -92.03 | -41.33 | -20.67 | not modelled |
| 20 us | -51.60 | -20.67 | -10.33 | -5.74 |
| 50 us | -20.67 | -8.27 | -4.13 | -2.30 |
| 100 us | -10.33 | -4.13 | -2.07 | -1.15 |
| 1 ms | -1.03 | -0.41 | -0.21 | -0.11 |
| 10 ms | -0.10 | -0.04 | -0.02 | -0.01 |

Charge error per on-time, sleep range, ss_cold, % of the settled current

| Period | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|
| 10 us | -96.65 | -45.97 | -22.98 | not modelled |
| 20 us | -57.40 | -22.98 | -11.49 | -6.38 |
| 50 us | -22.98 | -9.19 | -4.60 | -2.55 |
| 100 us | -11.49 | -4.60 | -2.30 | -1.28 |
| 1 ms | -1.15 | -0.46 | -0.23 | -0.13 |
| 10 ms | -0.11 | -0.05 | -0.02 | -0.01 |

Charge error per on-time, fast range, ff_hot, % of the settled current

| Period | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|
| 10 us | -86.00 | -39.34 | -19.68 | not modelled |
| 20 us | -49.00 | -19.68 | -9.84 | -5.47 |
| 50 us | -19.68 | -7.87 | -3.94 | -2.19 |
| 100 us | -9.84 | -3.94 | -1.97 | -1.09 |
| 1 ms | -0.98 | -0.39 | -0.20 | -0.11 |
| 10 ms | -0.10 | -0.04 | -0.02 | -0.01 |

Charge error per on-time, sleep range, ff_hot, % of the settled current

| Period | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|
| 10 us | -93.27 | -45.80 | -22.94 | not modelled |
| 20 us | -56.83 | -22.94 | -11.47 | -6.37 |
| 50 us | -22.94 | -9.17 | -4.59 | -2.55 |
| 100 us | -11.47 | -4.59 | -2.29 | -1.27 |
| 1 ms | -1.15 | -0.46 | -0.23 | -0.13 |
| 10 ms | -0.11 | -0.05 | -0.02 | -0.01 |
