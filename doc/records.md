Written by `make records` (pohsib/records.py) from the model, trim and enable runs under build/records at revision 3362b7d.

# Long records from the model

The current error is the model's, fitted on the extracted macro at each corner's process and passives and run over the whole operating area. Its temperature term was fitted at -40, 27 and 85 C, so the table interpolates between those. Each cell gives the output farthest from its nominal current. The model counts exactly 10 units in the fast range and 1 in the sleep range, so both ranges have the same relative error, and the ratio of the ranges is held by its own row. Figures at 3.6 V rest on sg13_hv models that state 3.3 V as their highest drain-source voltage. These figures are untrimmed, with every TRIM pin low.

Current error, fitted at tt, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +6.70 | +6.68 | +6.71 | +6.73 |
| -15 | +4.59 | +4.56 | +4.59 | +4.62 |
| 0 | +3.12 | +3.09 | +3.12 | +3.14 |
| 27 | +0.09 | +0.07 | +0.09 | +0.12 |
| 55 | -3.61 | -3.59 | -3.62 | -3.64 |
| 85 | -8.10 | -8.09 | -8.11 | -8.14 |

Current error, fitted at ss_cold, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +4.56 | +4.53 | +4.52 | +4.54 |
| -15 | +2.55 | +2.52 | +2.51 | +2.53 |
| 0 | +1.17 | +1.14 | +1.13 | +1.15 |
| 27 | -1.74 | -1.73 | -1.73 | -1.76 |
| 55 | -5.15 | -5.13 | -5.14 | -5.17 |
| 85 | -9.32 | -9.31 | -9.31 | -9.34 |

Current error, fitted at ff_hot, % of nominal (5.0 uA fast, 0.5 uA sleep)

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +9.10 | +9.12 | +9.15 | +9.18 |
| -15 | +6.85 | +6.87 | +6.90 | +6.93 |
| 0 | +5.27 | +5.29 | +5.32 | +5.34 |
| 27 | +2.00 | +2.02 | +2.04 | +2.07 |
| 55 | -1.98 | -1.99 | -2.02 | -2.04 |
| 85 | -6.89 | -6.90 | -6.92 | -6.94 |

![Current error against temperature, from the model](records_current.png)

The trimmed current is the model's current at each point times the trim factor g of the code that the trim bench wrote at the same corner. The bench runs the whole circuit on the extracted netlist at 27 C and 3.3 V with the corner's process and passives, fits g(code) there from each trim bit alone, and writes the code whose g lies nearest 5.0 uA over the untrimmed mean of the six outputs. In the model, g is one factor for every output and both ranges and has no temperature or supply term, so the figures below take the trim as independent of temperature and supply. The model is fitted from the core alone at the default code, and its temperature and supply terms are those of the untrimmed diode. The line sensitivity at the end codes is measured by the trim bench itself (line_end_pct_per_v), and it is not carried here. At 27 C and 3.3 V the trimmed figure differs from the bench's own trimmed mean by the model's error against the whole circuit and by the place of the code within its step. The first table gives the output of each group farthest from its nominal current over the whole grid, and the tables that follow give it at each point. Both ranges have the same relative error, because g scales them alike.

| Corner | Code | g(code) | Worst sink (%) | Worst source (%) |
|---|---|---|---|---|
| tt | 0 | 1.00000 | -8.10 at 2.7 V, 85 C (SNK2) | -8.14 at 3.6 V, 85 C (SRC0) |
| ss_cold | -4 | 1.01834 | -7.66 at 2.7 V, 85 C (SNK0) | -7.68 at 3.6 V, 85 C (SRC1) |
| ff_hot | 4 | 0.97996 | -8.75 at 2.7 V, 85 C (SNK1) | -8.81 at 3.6 V, 85 C (SRC1) |

Trimmed current error at tt, code 0, % of nominal, sinks / sources

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +6.65 / +6.70 | +6.68 / +6.67 | +6.71 / +6.65 | +6.73 / +6.62 |
| -15 | +4.54 / +4.59 | +4.56 / +4.56 | +4.59 / +4.53 | +4.62 / +4.50 |
| 0 | +3.07 / +3.12 | +3.09 / +3.09 | +3.12 / +3.06 | +3.14 / +3.03 |
| 27 | +0.05 / +0.09 | +0.07 / +0.06 | +0.09 / +0.04 | +0.12 / +0.01 |
| 55 | -3.61 / -3.56 | -3.58 / -3.59 | -3.56 / -3.62 | -3.54 / -3.64 |
| 85 | -8.10 / -8.06 | -8.08 / -8.09 | -8.06 / -8.11 | -8.04 / -8.14 |

Trimmed current error at ss_cold, code -4, % of nominal, sinks / sources

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +6.40 / +6.48 | +6.42 / +6.45 | +6.44 / +6.41 | +6.46 / +6.38 |
| -15 | +4.36 / +4.44 | +4.37 / +4.40 | +4.39 / +4.37 | +4.41 / +4.34 |
| 0 | +2.95 / +3.02 | +2.96 / +2.99 | +2.98 / +2.96 | +3.00 / +2.93 |
| 27 | +0.06 / +0.14 | +0.08 / +0.10 | +0.10 / +0.07 | +0.11 / +0.04 |
| 55 | -3.41 / -3.33 | -3.39 / -3.36 | -3.37 / -3.40 | -3.36 / -3.43 |
| 85 | -7.66 / -7.59 | -7.64 / -7.62 | -7.62 / -7.65 | -7.61 / -7.68 |

Trimmed current error at ff_hot, code 4, % of nominal, sinks / sources

| T (C) | 2.7 V | 3 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| -40 | +6.91 / +6.92 | +6.94 / +6.89 | +6.97 / +6.87 | +7.00 / +6.84 |
| -15 | +4.70 / +4.70 | +4.72 / +4.68 | +4.75 / +4.66 | +4.78 / +4.63 |
| 0 | +3.15 / +3.16 | +3.18 / +3.13 | +3.21 / +3.11 | +3.23 / +3.09 |
| 27 | -0.06 / -0.05 | -0.03 / -0.07 | -0.00 / -0.09 | +0.03 / -0.12 |
| 55 | -3.94 / -3.94 | -3.92 / -3.96 | -3.89 / -3.98 | -3.87 / -4.00 |
| 85 | -8.75 / -8.75 | -8.73 / -8.77 | -8.70 / -8.79 | -8.68 / -8.81 |

![Trimmed fast-range current against temperature, from the model and the trim runs](records_trim.png)

The plot gives the mean of the sinks and the mean of the sources at each supply. At any one temperature these six curves lie within 0.14 % of each other at every corner, so they overlap. The trim scales the current alike at every temperature, so the temperature term of the model is left as it is.

The charge error of a duty-cycled output is taken from the enable bench's settling on the extracted macro. Each on-time is taken to start from the clamped core that the bench starts from, held for 2 us, so an off-time shorter than 2 us is not modelled. The charge after EN falls is left out. An on-time loses the charge that the settled current delivers in the lost time below, so its error falls as one over the on-time. The sinks and the sources are given apart, because the sources follow PG as soon as the core starts while the sinks also wait for NGD to charge, and each figure is the largest of its group. The plot shows how the lost time builds up over an on-time.

| Corner | Range | Sinks, lost time (us) | Sources, lost time (us) |
|---|---|---|---|
| tt | fast | 1.320 | 0.445 |
| tt | sleep | 1.506 | 0.532 |
| ss_cold | fast | 1.302 | 0.448 |
| ss_cold | sleep | 1.439 | 0.516 |
| ff_hot | fast | 1.388 | 0.469 |
| ff_hot | sleep | 1.594 | 0.550 |

![Lost time against on-time, from the enable runs](records_charge.png)

Each cell of the tables below gives the output of its group with the largest error.

Charge error per on-time, fast range, tt, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.80 | -52.67 | -26.39 | not modelled |
| 10 us | sources | -43.85 | -17.76 | -8.90 | not modelled |
| 20 us | sinks | -65.36 | -26.39 | -13.20 | -7.33 |
| 20 us | sources | -22.16 | -8.90 | -4.45 | -2.47 |
| 50 us | sinks | -26.39 | -10.56 | -5.28 | -2.93 |
| 50 us | sources | -8.90 | -3.56 | -1.78 | -0.99 |
| 100 us | sinks | -13.20 | -5.28 | -2.64 | -1.47 |
| 100 us | sources | -4.45 | -1.78 | -0.89 | -0.49 |
| 1 ms | sinks | -1.32 | -0.53 | -0.26 | -0.15 |
| 1 ms | sources | -0.44 | -0.18 | -0.09 | -0.05 |
| 10 ms | sinks | -0.13 | -0.05 | -0.03 | -0.01 |
| 10 ms | sources | -0.04 | -0.02 | -0.01 | -0.00 |

Charge error per on-time, sleep range, tt, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.98 | -60.00 | -30.09 | not modelled |
| 10 us | sources | -52.50 | -21.25 | -10.64 | not modelled |
| 20 us | sinks | -73.97 | -30.09 | -15.06 | -8.37 |
| 20 us | sources | -26.52 | -10.64 | -5.32 | -2.96 |
| 50 us | sinks | -30.09 | -12.05 | -6.02 | -3.35 |
| 50 us | sources | -10.64 | -4.26 | -2.13 | -1.18 |
| 100 us | sinks | -15.06 | -6.02 | -3.01 | -1.67 |
| 100 us | sources | -5.32 | -2.13 | -1.06 | -0.59 |
| 1 ms | sinks | -1.51 | -0.60 | -0.30 | -0.17 |
| 1 ms | sources | -0.53 | -0.21 | -0.11 | -0.06 |
| 10 ms | sinks | -0.15 | -0.06 | -0.03 | -0.02 |
| 10 ms | sources | -0.05 | -0.02 | -0.01 | -0.01 |

Charge error per on-time, fast range, ss_cold, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.98 | -52.01 | -26.03 | not modelled |
| 10 us | sources | -44.33 | -17.89 | -8.96 | not modelled |
| 20 us | sinks | -64.73 | -26.03 | -13.02 | -7.23 |
| 20 us | sources | -22.34 | -8.96 | -4.48 | -2.49 |
| 50 us | sinks | -26.03 | -10.41 | -5.21 | -2.89 |
| 50 us | sources | -8.96 | -3.58 | -1.79 | -1.00 |
| 100 us | sinks | -13.02 | -5.21 | -2.60 | -1.45 |
| 100 us | sources | -4.48 | -1.79 | -0.90 | -0.50 |
| 1 ms | sinks | -1.30 | -0.52 | -0.26 | -0.14 |
| 1 ms | sources | -0.45 | -0.18 | -0.09 | -0.05 |
| 10 ms | sinks | -0.13 | -0.05 | -0.03 | -0.01 |
| 10 ms | sources | -0.04 | -0.02 | -0.01 | -0.00 |

Charge error per on-time, sleep range, ss_cold, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.96 | -57.52 | -28.78 | not modelled |
| 10 us | sources | -51.14 | -20.63 | -10.32 | not modelled |
| 20 us | sinks | -71.33 | -28.78 | -14.39 | -7.99 |
| 20 us | sources | -25.76 | -10.32 | -5.16 | -2.87 |
| 50 us | sinks | -28.78 | -11.51 | -5.76 | -3.20 |
| 50 us | sources | -10.32 | -4.13 | -2.06 | -1.15 |
| 100 us | sinks | -14.39 | -5.76 | -2.88 | -1.60 |
| 100 us | sources | -5.16 | -2.06 | -1.03 | -0.57 |
| 1 ms | sinks | -1.44 | -0.58 | -0.29 | -0.16 |
| 1 ms | sources | -0.52 | -0.21 | -0.10 | -0.06 |
| 10 ms | sinks | -0.14 | -0.06 | -0.03 | -0.02 |
| 10 ms | sources | -0.05 | -0.02 | -0.01 | -0.01 |

Charge error per on-time, fast range, ff_hot, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.79 | -55.26 | -27.75 | not modelled |
| 10 us | sources | -45.98 | -18.71 | -9.39 | not modelled |
| 20 us | sinks | -68.17 | -27.75 | -13.88 | -7.71 |
| 20 us | sources | -23.33 | -9.39 | -4.69 | -2.61 |
| 50 us | sinks | -27.75 | -11.10 | -5.55 | -3.08 |
| 50 us | sources | -9.39 | -3.75 | -1.88 | -1.04 |
| 100 us | sinks | -13.88 | -5.55 | -2.78 | -1.54 |
| 100 us | sources | -4.69 | -1.88 | -0.94 | -0.52 |
| 1 ms | sinks | -1.39 | -0.56 | -0.28 | -0.15 |
| 1 ms | sources | -0.47 | -0.19 | -0.09 | -0.05 |
| 10 ms | sinks | -0.14 | -0.06 | -0.03 | -0.02 |
| 10 ms | sources | -0.05 | -0.02 | -0.01 | -0.01 |

Charge error per on-time, sleep range, ff_hot, % of the settled current

| Period | Outputs | 10 % duty | 25 % duty | 50 % duty | 90 % duty |
|---|---|---|---|---|---|
| 10 us | sinks | -99.97 | -63.23 | -31.87 | not modelled |
| 10 us | sources | -53.91 | -21.93 | -11.00 | not modelled |
| 20 us | sinks | -77.10 | -31.87 | -15.94 | -8.85 |
| 20 us | sources | -27.36 | -11.00 | -5.50 | -3.05 |
| 50 us | sinks | -31.87 | -12.75 | -6.37 | -3.54 |
| 50 us | sources | -11.00 | -4.40 | -2.20 | -1.22 |
| 100 us | sinks | -15.94 | -6.37 | -3.19 | -1.77 |
| 100 us | sources | -5.50 | -2.20 | -1.10 | -0.61 |
| 1 ms | sinks | -1.59 | -0.64 | -0.32 | -0.18 |
| 1 ms | sources | -0.55 | -0.22 | -0.11 | -0.06 |
| 10 ms | sinks | -0.16 | -0.06 | -0.03 | -0.02 |
| 10 ms | sources | -0.05 | -0.02 | -0.01 | -0.01 |
