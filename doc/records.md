Written by `make records` (pohsib/records.py) from the model and enable runs under build/records at revision 4d5ba1a.

# Long records from the model

The current error is the model's, fitted on the extracted core at each corner's process and passives and run over the whole operating area. Its temperature term was fitted at -40, 27 and 85 C, so the table interpolates between those. Each cell gives the output farthest from its nominal current. The model counts exactly 10 units in the fast range and 1 in the sleep range, so both ranges have the same relative error, and the ratio of the ranges is held by its own row. Figures at 3.6 V rest on sg13_hv models that state 3.3 V as their highest drain-source voltage. Nothing is trimmed.

Current error, fitted at tt, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +6.69 | +6.67 | +6.70 | +6.73 |
| -15 | +4.58 | +4.56 | +4.59 | +4.61 |
| 0 | +3.11 | +3.09 | +3.12 | +3.14 |
| 27 | +0.08 | +0.06 | +0.09 | +0.12 |
| 55 | -3.61 | -3.60 | -3.62 | -3.64 |
| 85 | -8.11 | -8.09 | -8.11 | -8.14 |

Current error, fitted at ss_cold, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +4.55 | +4.52 | +4.52 | +4.54 |
| -15 | +2.54 | +2.52 | +2.51 | +2.53 |
| 0 | +1.16 | +1.13 | +1.12 | +1.15 |
| 27 | -1.75 | -1.73 | -1.73 | -1.76 |
| 55 | -5.16 | -5.14 | -5.14 | -5.17 |
| 85 | -9.33 | -9.31 | -9.31 | -9.34 |

Current error, fitted at ff_hot, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +9.10 | +9.12 | +9.15 | +9.18 |
| -15 | +6.84 | +6.86 | +6.89 | +6.92 |
| 0 | +5.26 | +5.28 | +5.31 | +5.34 |
| 27 | +1.99 | +2.01 | +2.04 | +2.07 |
| 55 | -1.99 | -2.00 | -2.02 | -2.04 |
| 85 | -6.89 | -6.90 | -6.92 | -6.94 |

![Current error against temperature, from the model](records_current.png)

The charge error of a duty-cycled output is taken from the enable bench's settling on the extracted core. Each on-time is taken to start from the clamped core that the bench starts from, held for 2 us, so an off-time shorter than 2 us is not modelled. The charge after EN falls is left out. An on-time loses the charge that the settled current delivers in the lost time below, so its error falls as one over the on-time. The sinks and the sources are given apart, because the sources follow PG as soon as the core starts while the sinks also wait for NGD to charge, and each figure is the largest of its group. The plot shows how the lost time builds up over an on-time.

| Corner | Range | Sinks, lost time (us) | Sources, lost time (us) |
|---|---|---|---|
| tt | fast | 1.237 | 0.363 |
| tt | sleep | 1.427 | 0.450 |
| ss_cold | fast | 1.226 | 0.372 |
| ss_cold | sleep | 1.367 | 0.441 |
| ff_hot | fast | 1.298 | 0.380 |
| ff_hot | sleep | 1.507 | 0.460 |

![Lost time against on-time, from the enable runs](records_charge.png)

Each cell of the tables below gives the output of its group with the largest error.

Charge error per on-time, fast range, tt, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -98.37 | -49.45 | -24.74 | not modelled |
| 10 us | sources | -36.26 | -14.51 | -7.26 | not modelled |
| 20 us | sinks | -61.50 | -24.74 | -12.37 | -6.87 |
| 20 us | sources | -18.14 | -7.26 | -3.63 | -2.02 |
| 50 us | sinks | -24.74 | -9.90 | -4.95 | -2.75 |
| 50 us | sources | -7.26 | -2.90 | -1.45 | -0.81 |
| 100 us | sinks | -12.37 | -4.95 | -2.47 | -1.37 |
| 100 us | sources | -3.63 | -1.45 | -0.73 | -0.40 |
| 1 ms | sinks | -1.24 | -0.49 | -0.25 | -0.14 |
| 1 ms | sources | -0.36 | -0.15 | -0.07 | -0.04 |
| 10 ms | sinks | -0.12 | -0.05 | -0.02 | -0.01 |
| 10 ms | sources | -0.04 | -0.01 | -0.01 | -0.00 |

Charge error per on-time, sleep range, tt, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.96 | -56.95 | -28.52 | not modelled |
| 10 us | sources | -44.98 | -18.00 | -9.00 | not modelled |
| 20 us | sinks | -70.46 | -28.52 | -14.27 | -7.93 |
| 20 us | sources | -22.50 | -9.00 | -4.50 | -2.50 |
| 50 us | sinks | -28.52 | -11.42 | -5.71 | -3.17 |
| 50 us | sources | -9.00 | -3.60 | -1.80 | -1.00 |
| 100 us | sinks | -14.27 | -5.71 | -2.85 | -1.59 |
| 100 us | sources | -4.50 | -1.80 | -0.90 | -0.50 |
| 1 ms | sinks | -1.43 | -0.57 | -0.29 | -0.16 |
| 1 ms | sources | -0.45 | -0.18 | -0.09 | -0.05 |
| 10 ms | sinks | -0.14 | -0.06 | -0.03 | -0.02 |
| 10 ms | sources | -0.04 | -0.02 | -0.01 | -0.00 |

Charge error per on-time, fast range, ss_cold, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.02 | -49.01 | -24.51 | not modelled |
| 10 us | sources | -37.18 | -14.88 | -7.44 | not modelled |
| 20 us | sinks | -61.08 | -24.51 | -12.26 | -6.81 |
| 20 us | sources | -18.60 | -7.44 | -3.72 | -2.07 |
| 50 us | sinks | -24.51 | -9.80 | -4.90 | -2.72 |
| 50 us | sources | -7.44 | -2.98 | -1.49 | -0.83 |
| 100 us | sinks | -12.26 | -4.90 | -2.45 | -1.36 |
| 100 us | sources | -3.72 | -1.49 | -0.74 | -0.41 |
| 1 ms | sinks | -1.23 | -0.49 | -0.25 | -0.14 |
| 1 ms | sources | -0.37 | -0.15 | -0.07 | -0.04 |
| 10 ms | sinks | -0.12 | -0.05 | -0.02 | -0.01 |
| 10 ms | sources | -0.04 | -0.01 | -0.01 | -0.00 |

Charge error per on-time, sleep range, ss_cold, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.95 | -54.69 | -27.34 | not modelled |
| 10 us | sources | -44.07 | -17.63 | -8.82 | not modelled |
| 20 us | sinks | -68.00 | -27.34 | -13.67 | -7.60 |
| 20 us | sources | -22.04 | -8.82 | -4.41 | -2.45 |
| 50 us | sinks | -27.34 | -10.94 | -5.47 | -3.04 |
| 50 us | sources | -8.82 | -3.53 | -1.76 | -0.98 |
| 100 us | sinks | -13.67 | -5.47 | -2.73 | -1.52 |
| 100 us | sources | -4.41 | -1.76 | -0.88 | -0.49 |
| 1 ms | sinks | -1.37 | -0.55 | -0.27 | -0.15 |
| 1 ms | sources | -0.44 | -0.18 | -0.09 | -0.05 |
| 10 ms | sinks | -0.14 | -0.05 | -0.03 | -0.02 |
| 10 ms | sources | -0.04 | -0.02 | -0.01 | -0.00 |

Charge error per on-time, fast range, ff_hot, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -98.50 | -51.78 | -25.95 | not modelled |
| 10 us | sources | -37.92 | -15.18 | -7.59 | not modelled |
| 20 us | sinks | -64.11 | -25.95 | -12.98 | -7.21 |
| 20 us | sources | -18.98 | -7.59 | -3.80 | -2.11 |
| 50 us | sinks | -25.95 | -10.38 | -5.19 | -2.88 |
| 50 us | sources | -7.59 | -3.04 | -1.52 | -0.84 |
| 100 us | sinks | -12.98 | -5.19 | -2.60 | -1.44 |
| 100 us | sources | -3.80 | -1.52 | -0.76 | -0.42 |
| 1 ms | sinks | -1.30 | -0.52 | -0.26 | -0.14 |
| 1 ms | sources | -0.38 | -0.15 | -0.08 | -0.04 |
| 10 ms | sinks | -0.13 | -0.05 | -0.03 | -0.01 |
| 10 ms | sources | -0.04 | -0.02 | -0.01 | -0.00 |

Charge error per on-time, sleep range, ff_hot, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.96 | -59.95 | -30.13 | not modelled |
| 10 us | sources | -45.98 | -18.41 | -9.20 | not modelled |
| 20 us | sinks | -73.50 | -30.13 | -15.07 | -8.37 |
| 20 us | sources | -23.02 | -9.20 | -4.60 | -2.56 |
| 50 us | sinks | -30.13 | -12.05 | -6.03 | -3.35 |
| 50 us | sources | -9.20 | -3.68 | -1.84 | -1.02 |
| 100 us | sinks | -15.07 | -6.03 | -3.01 | -1.67 |
| 100 us | sources | -4.60 | -1.84 | -0.92 | -0.51 |
| 1 ms | sinks | -1.51 | -0.60 | -0.30 | -0.17 |
| 1 ms | sources | -0.46 | -0.18 | -0.09 | -0.05 |
| 10 ms | sinks | -0.15 | -0.06 | -0.03 | -0.02 |
| 10 ms | sources | -0.05 | -0.02 | -0.01 | -0.01 |
