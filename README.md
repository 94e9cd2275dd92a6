# POHSIB

POHSIB is a duty-cycled bias generator for a battery-charger and buck PMIC on IHP SG13G2. It delivers four sink and two source currents of 5.0 uA in the fast range or 0.5 uA in the sleep range to the PMIC's comparators and error amplifiers, from a 2.7 to 3.6 V battery rail over -40 to 85 C. It uses sg13_hv MOS, rppd and cap_cmim devices only.

The core is a VGS-over-rppd self-biased loop with a simple PMOS mirror. A sense PMOS tied to the supply injects a current into the top of the resistor whose supply slope cancels the mean channel-length slope of the output mirrors, so the delivered current stays flat while the battery rail moves. MP3, the PMOS copy that feeds the sinks' NMOS diode, is cascoded from a bias that follows VDD, so the sinks carry no slope of its own and both polarities stay within about 0.1 %/V.

Range and output enables switch the drains of the output units, never their gates. A group that is switched off takes gate-channel charge from its line (PG or NGD) as its bus falls to the rail, and gives it back when it is switched on. Each fast group therefore has a MIM capacitor into its line, driven by the complement of the group's two switches, that returns about the same charge. For control edges of about 10 ns or slower, the switch and capacitor edges are paced by copies of the bias current (starved drivers), so the charge is returned while the bus moves. With control edges of 10 ns through 1 kOhm, a step of one output enable moves the other outputs by less than the design's 10 % budget, and they return within 1 % inside its 0.5 us, at tt, ss_cold and ff_hot (extracted macro, the oe_kick and oe_recovery rows of the landed CI run at commit 60f47ea). A pin driven directly by a CMOS gate, with edges of a few ns, moves them past that budget for a few ns. This nonlinear current compensation follows Zawawi, Choi and Kim, "High PSRR Wide Supply Range Dual-Voltage Reference Circuit for Bio-Implantable Applications" (Section 2 and Appendix A).

## Block diagram

```
                         VDD (battery rail)
                          |
  EN ---> bias_enable ---> ENB
                          |
  +----------------------- pohsib_core -----------------------+
  |  bias_startup   injector on PG while NG is low             |
  |  bias_comp      sense PMOS, gate PG, drain NG              |
  |  bias_loop      MP1/MP2 mirror on PG, MN1 on NG,           |
  |                 MN2 follower onto R, MIM at X      PG --+  |
  |  bias_array     MP3 -> cascode XMC -> MND diode (NGD) <-+  |
  |                 4 sinks x 10 NMOS units on NGD          |  |
  |                 2 sources x 10 PMOS units on PG <-------+  |
  |                 drain switches for RANGE and OE, driven    |
  |                 by starved edges, and the capacitors that  |
  |                 cancel their groups' charge on NGD and PG  |
  |  bias_trim      seven segments beside MP1 on PG, each      |
  |                 switched at its drain by TRIM0 to TRIM6    |
  +------------------------------------------------------------+
     SNK0   SNK1   SNK2   SNK3        SRC0   SRC1
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | battery rail and ground |
| EN | input | high runs the generator, low powers it down |
| RANGE | input | high selects the fast range (5.0 uA), low the sleep range (0.5 uA) |
| OESNK0 to OESNK3 | input | high enables the sink output of the same number |
| OESRC0, OESRC1 | input | high enables the source output of the same number |
| TRIM0 to TRIM6 | input | trim code, two's complement with TRIM6 the sign; every pin low is the untrimmed default, and a higher code gives a lower current |
| SNK0 to SNK3 | output | sink currents, into the pin |
| SRC0, SRC1 | output | source currents, out of the pin |

Control pins swing between VSS and VDD.

## Results

Every figure below comes from `make results` at commit 3362b7d, on the schematic and on the extracted macro pohsib, at the default trim code except for the trim rows. Every row is met on the extracted macro at every corner. The schematic columns have no wiring on the lines, so their output-enable kick (up to 14.7 %) is larger than the extraction's, and only the extraction is held to the oe_kick row.

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| line_fast | at most 1 %/V | 0.0759 | 0.07575 | 0.09271 | 0.09261 | 0.07187 | 0.07265 |
| line_fast_typ (stretch) | at most 0.3 %/V | 0.0759 | 0.07575 |  |  |  |  |
| ripple (stretch) | at most 1 % | 0.05981 | 0.187 | 0.06049 | 0.1637 | 0.06487 | 0.2013 |
| settle_fast | at most 5 us | 2.147 | 2.406 | 1.979 | 2.239 | 2.385 | 2.655 |
| settle_sleep | at most 50 us | 2.31 | 2.603 | 2.083 | 2.393 | 2.645 | 2.927 |
| enable_started | at least 50 % | 100.5 | 100 | 104.9 | 104.4 | 93.48 | 93.05 |
| ramp_settle_fast | at most 5 us | 0 | 0 | 0 | 0 | 0 | 0.002373 |
| ramp_settle_sleep | at most 50 us | 0.2111 | 0.2736 | 0.1261 | 0.1429 | 0.2727 | 0.3563 |
| ramp_started | at least 50 % | 100.5 | 100 | 104.9 | 104.4 | 93.48 | 93.05 |
| loop_gain | at most 1 | 0.08584 | 0.08497 | 0.06663 | 0.06515 | 0.1129 | 0.1125 |
| phase_margin | at least 45 deg | 67.65 | 69.87 | 67.32 | 69.3 | 68.06 | 70.5 |
| ratio | 9.7 to 10.3 | 9.996 to 9.998 | 9.996 to 9.998 | 9.995 to 9.997 | 9.995 to 9.997 | 9.994 to 9.997 | 9.994 to 9.997 |
| ratio_sigma_sink | at most 0.01 | 0.005098 | 0.004499 |  |  |  |  |
| ratio_sigma_source | at most 0.01 | 0.005505 | 0.004075 |  |  |  |  |
| mismatch_fast_sink | at most 1 % | 0.2435 | 0.2448 |  |  |  |  |
| mismatch_fast_source | at most 1 % | 0.3071 | 0.2177 |  |  |  |  |
| mismatch_sleep_sink | at most 2 % | 0.7995 | 0.8472 |  |  |  |  |
| mismatch_sleep_source | at most 2 % | 0.8925 | 0.7317 |  |  |  |  |
| iout_typ | 4.5 to 5.5 uA | 5.024 to 5.027 | 5.002 to 5.004 |  |  |  |  |
| iout_corners | 2.5 to 7.5 uA | 5.024 to 5.027 | 5.002 to 5.004 | 5.247 to 5.254 | 5.222 to 5.229 | 4.674 to 4.682 | 4.652 to 4.66 |
| iout_disabled | at most 50 nA | 0.2095 | 0.5188 | 0.1529 | 0.3889 | 0.3222 | 0.6838 |
| overhead | at most 40 uA | 18.08 | 17.99 |  |  |  |  |
| idd_off | at most 20 nA |  |  |  |  | 1.911 | 1.366 |
| model_agreement | at most 2 % | 0.05098 | 0.05109 | 0.05085 | 0.05441 | 0.08309 | 0.08408 |
| noise_estimate (stretch) | none | 0.1487 to 1.37 | 0.1481 to 1.364 | 0.1463 to 1.354 | 0.1456 to 1.348 | 0.1469 to 1.349 | 0.1464 to 1.344 |
| oe_isolation | at most 1 % | 0.001157 | 0.009272 | 0.0009109 | 0.002069 | 0.001787 | 0.01534 |
| line_flat | at most 0.12 %/V | 0.0759 | 0.07575 | 0.09271 | 0.09261 | 0.07187 | 0.07265 |
| oe_kick | at most 10 % | 11.96 | 6.738 | 14.74 | 4.958 | 10.69 | 6.982 |
| oe_recovery | at most 0.5 us | 0.2976 | 0.2999 | 0.251 | 0.2748 | 0.1593 | 0.2209 |
| enable_peak_fast | at most 130 % | 100 | 100 | 100 | 100.2 | 100 | 100 |
| enable_peak_sleep | at most 130 % | 100 | 101.9 | 100 | 103.5 | 100 | 100 |
| model_slope | at most 0.05 %/V | 0.01685 | 0.01688 | 0.01983 | 0.01964 | 0.01901 | 0.01917 |
| model_temperature | at most 2 % | 0.03413 | 0.03431 | 0.04416 | 0.04594 | 0.04387 | 0.04991 |
| model_line | at most 0.7 %/V | 0.08816 | 0.08797 | 0.1056 | 0.1054 | 0.09088 | 0.09182 |
| model_line_typ | at most 0.3 %/V | 0.08816 | 0.08797 |  |  |  |  |
| trim_error | at most 1 % | 0.01229 | 0.07073 | 0.02293 | 0.08537 | 0.0337 | 0.03182 |
| trim_error_mismatch | at most 1 % | 0.2665 | 0.4874 |  |  |  |  |
| trim_step | at most 0.75 % | 0.735 | 0.7342 | 0.7363 | 0.7355 | 0.7333 | 0.7325 |
| trim_monotonic | at least 0.01 % | 0.1959 | 0.1953 | 0.1982 | 0.1977 | 0.2016 | 0.201 |
| trim_margin | at least 4 | 62 | 63 | 61 | 60 | 58 | 59 |
| trim_line | at most 1 %/V | 0.1247 | 0.1254 | 0.1302 | 0.1313 | 0.127 | 0.1279 |
| trim_line_typ | at most 0.3 %/V | 0.1247 | 0.1254 |  |  |  |  |

The enable settling of the sleep range, 2.60 us at tt and 2.93 us at ff_hot on the extraction, and of the fast range at ff_hot, 2.65 us, is past the design's own budget of 2.5 us, though far inside the specification's 5 us and 50 us. It stands in signoff/pending with the two repairs tried so far.

The model rows compare the Python model, fitted from runs of the core alone at the same corner, with the whole circuit on the same netlist (see Model below). The noise estimate is the output-current noise of a .noise run integrated from 0.1 Hz to 100 kHz, from 0.15 nA rms in the sleep range to 1.36 nA rms in the fast range at tt on the extraction. It is an estimate, because ngspice's devices are silent in transient.

The figures that no row holds (output peaks after enable and range steps, ripple against frequency, the absolute-current sigma, the range-switch recovery and the powered-down output current) are in the datasheet, doc/datasheet.md, with the run that made each.

Three crossings of the ranges were also run by `make crossings` at commit 9d8a7af, on the extracted macro (ff at 2.7 V and 85 C, ss at 2.7 V and -40 C with the passives at bcs, ff at 3.6 V and 85 C with them at wcs). Every block runs and every row of the specification is met there, and the fast-range current spans 3.70 to 6.50 uA there. At the crossing with the smallest current (ff, 3.6 V, 85 C, passives at wcs) the design's own budgets for the output-enable kick and its recovery are missed, 10.9 % and 0.74 us against 10 % and 0.5 us, and the enable settling takes 3.39 us in the sleep range (doc/crossings.rst).

## Layout

![pohsib layout](doc/pohsib_layout.png)

The macro pohsib is drawn by layout/pohsib.py around the core's cell and measures 458.9 by 64.8 um (29753 um2, signoff's area figure from `signoff run signoff/pohsib_macro.toml` at commit fbd1348). The core is placed as drawn, with the macro's lower-left corner at the origin. bias_enable is drawn in the free corner right of the trim block, its NMOS on the substrate below the core's n-well and its PMOS inside it, and its gate and drain rise on Metal3 to the EN and ENB tracks. VDD and VSS run as Metal5 straps along the top and bottom edges, stitched to the core's Metal1 rails by stacked vias wherever the core's own metal leaves room (43 on VDD and 45 on VSS, as `make layout` prints at commit 7dc98f6). Every pin lies on the boundary, the outputs on the left beside their switches and the inputs on the right. Each is a pin shape with its text on datatype 2, from which Magic makes the LEF's ports.

pohsib_core is drawn by layout/pohsib_core.py from the kit's PCells. A PMOS row of 55 units (MP2, MP3, SRC0 and SRC1, ten each, MP1 with six, the trim's whole units, four for TRIM6, two for TRIM5 and one for TRIM4, and a dummy at each end) sits in one n-well at the top, centred over the NMOS array of 52 three-device stacks (MND and SNK0 to SNK3) at the bottom, and one horizontal Metal2 track for each drain net between them. The loop (MN1, MN2, R as eight rppd strips, the MIM at X, the sense and start-up devices, the MP3 cascode with its bias, and the clamps) is on the right. The rest of the trim sits right of the loop: the 0.47/10 stacks of TRIM0 to TRIM3 in four rows with their power-down pull-ups, the seven drain switches under the loop's top row and the six inverters on the bottom rail. TRIM0 to TRIM5 leave their inverters for the right edge on Metal2 tracks above the n-well tie. The output enables, RANGE and TRIM6 rise from their tracks to Metal4 lines over the tie, which cross the core to Metal3 stubs at the right edge. The lines keep clear of the rail's middle, where the VDD stitches land, and stay above PG's gates but for the two lowest. On the left, next to the arrays, are the switch drivers and the cancellation gates, PMOS above and NMOS below, with the six cancellation capacitors over the NMOS drivers, where only driven nodes lie beneath them, and beyond them the drain switches with their inverters. EN and ENB reach the gates on the left over Metal4 straps, and PG and NGD over Metal5 straps, PG's high over the top rows and NGD's low under the sink pins, so that their risers stay short. Grounded shield tracks run between the driver tracks of different sinks, because a driver's falling edge otherwise coupled into the next sink's switch gate. Shield tracks also separate the buses, pins and enables of different outputs, because a bus swings by about 2 V when its output is enabled and would otherwise kick its neighbour. Each shield sits on the rail that its outputs' pins follow, VDD beside the sinks and VSS beside the sources, and the sinks meet the sources across a pair of narrow shields, one on each rail. A narrow VSS shield also separates QS0 from NC, which follows VDD. The sink tracks and pins run over n-well and the source tracks and pins over the substrate, and NGD lies below a VSS track. A sink's pin and buses follow VDD about 1 V below it, so every fF from them to a net on the other rail draws 0.63 nA peak to peak through the load for 100 mV of supply ripple at 1 MHz. The grounded shields beside the sinks carried about 60 fF of that, and the sinks moved by 1.26 % peak to peak at 1 MHz before (design note "Supply ripple through the shields").

The unit order is common-centroid, as the placement table at the top of the script reads: every group has its centroid at the centre of its row, the sleep units sit beside the centre, TRIM4's unit on it, and the diode's units (MP1 and TRIM6) alternate with MP2. The script refuses a table that breaks these rules. Note that the kit's mismatch model has no position term, so the order cannot move any mismatch row in simulation, and it can only be judged by reading the table.

The capacitance of each running output's pin and buses, and of PG and NGD, to the nets that follow the other rail at the converter's frequency, in each mode, from `make wiring` at commit 875907a. Junctions are at zero bias, an upper bound. The fast-range figures meet the design's 25 fF on every output, while PG, the sleep range and the idle plates miss their budgets (signoff/pending).

| Mode | Net | Other rail | Wiring fF | Junctions fF | Total fF | Budget fF |
|---|---|---|---|---|---|---|
| fast | SNK0 to SNK3 | VSS | 15.0 to 17.0 | 6.9 | 21.9 to 23.8 | 25 |
| fast | SRC0, SRC1 | VDD | 10.2, 10.3 | 7.4 | 17.7 | 25 |
| fast | PG | VSS | 28.8 | | 28.8 | 10 |
| fast | NGD | VDD | 26.9 | | 26.9 | 30 |
| sleep | SNK0 to SNK3 | VSS | 33.3 to 38.4 | 3.1 | 36.4 to 41.5 | 25 |
| sleep | SRC0, SRC1 | VDD | 25.6, 29.7 | 3.3 | 29.0, 33.0 | 25 |
| sleep | NGD | VDD | 22.3 | | 242.1 with 220 of idle plates | 30 |
| SNK0, SRC0 off | SNK1 to SNK3 | VSS | 16.9 to 18.5 | 6.9 | 23.8 to 25.3 | 25 |
| SNK0, SRC0 off | NGD | VDD | 25.3 | | 80.2 with 55 of idle plate | 30 |

The tables below are from `make wiring` at commit 8d8e6f3, before the supply-rejection layout, and give the extracted wiring of the heavy lines and what the macro adds to them. The first table is the core's own extraction. The second compares the macro's flat extraction with it, and counts as off its rail everything but VDD for PG, everything but VSS for NGD, and VSS for a sink's pin or VDD for a source's, the rail that its load does not follow.

| Net | Wiring fF | To VDD fF | To VSS fF | Budget fF |
|---|---|---|---|---|
| PG | 277.3 | 185.7 | 14.7 | 500 |
| NGD | 390.4 | 10.2 | 329.2 | 500 |
| X | 63.5 | 23.2 | 12.7 | |
| NG | 32.6 | 0.6 | 16.4 | |

| Net | Core fF | Macro fF | Added fF | Budget fF | Added off its rail fF | Budget fF |
|---|---|---|---|---|---|---|
| PG | 277.3 | 278.5 | 1.17 | 50 | 0.07 | 5 |
| NGD | 390.4 | 391.6 | 1.23 | 50 | 0.02 | 10 |
| X | 63.5 | 63.5 | -0.01 | 50 | | |
| NG | 32.6 | 32.6 | 0.01 | 50 | | |
| SNK0 to SNK3 | 14.1 to 20.8 | 14.1 to 20.8 | 0.01 | | 0.01 to VSS | 10 |
| SRC0, SRC1 | 19.2, 20.1 | 19.2, 20.1 | 0.01 | | 0.01 to VDD | 10 |

Moving the inputs to the right edge changed the core's own wiring against the core of commit 59d06aa, before the macro (signoff's extraction of each). PG fell from 282.1 to 277.3 fF, with 0.1 fF more to VSS, NGD went from 390.6 to 390.4 fF, with 0.4 fF more to VDD, and X and NG moved by 0.01 fF or less. The sink pins lost the enable tracks that ran beside them to the left edge, so their wiring fell by 3 to 5 fF, but the grounded shields now face them alone, and their capacitance to VSS rose by 0.5 to 2.9 fF (SNK0 from 10.5 to 13.4 fF). The source pins gained 0.4 fF to VDD.

NGD also carries about 6.3 pF of gate oxide of the sink units and MND, which the extraction keeps in the devices, and 0.22 pF of cancellation MIM, about 6.9 pF in all. PG carries 607 um2 of gate (2.83 pF at 4.67 fF/um2), 36 fF of cancellation MIM and the wiring above, 3.15 pF against the design's budget of 4 pF. The trim added 140.5 um2 of gate (seven whole units and fifteen 0.47/10 devices) and removed MP1's four units (40 um2), and its T6 track beside PG adds 24 fF of the wiring.

Pins, with y from the macro's lower-left corner (from `make layout` at commit 7dc98f6, which writes build/layout/pohsib_pins.tsv). Each signal pin is 0.5 um long from its edge, and the inputs on each metal lie at a pitch of 0.51 um.

| Pin | Side | Layer | y, um | Width, um |
|---|---|---|---|---|
| VDD | top | Metal5 | 63.00 to 64.84, the whole length | 1.84 |
| VSS | bottom | Metal5 | 0 to 1.50, the whole length | 1.50 |
| SRC1 | left | Metal2 | 52.54 | 0.30 |
| SRC0 | left | Metal2 | 48.34 | 0.30 |
| SNK0 | left | Metal2 | 31.54 | 0.30 |
| SNK1 | left | Metal2 | 29.44 | 0.30 |
| SNK2 | left | Metal2 | 27.34 | 0.30 |
| SNK3 | left | Metal2 | 25.24 | 0.30 |
| RANGE | right | Metal3 | 64.49 | 0.20 |
| TRIM5 | right | Metal2 | 64.35 | 0.30 |
| OESRC1 | right | Metal3 | 63.98 | 0.20 |
| TRIM4 | right | Metal2 | 63.84 | 0.30 |
| TRIM3 | right | Metal2 | 63.33 | 0.30 |
| TRIM2 | right | Metal2 | 62.82 | 0.30 |
| OESRC0 | right | Metal3 | 62.70 | 0.20 |
| TRIM1 | right | Metal2 | 62.31 | 0.30 |
| OESNK3 | right | Metal3 | 62.19 | 0.20 |
| TRIM0 | right | Metal2 | 61.80 | 0.30 |
| OESNK2 | right | Metal3 | 61.68 | 0.20 |
| OESNK1 | right | Metal3 | 61.17 | 0.20 |
| OESNK0 | right | Metal3 | 60.66 | 0.20 |
| TRIM6 | right | Metal3 | 60.15 | 0.20 |
| EN | right | Metal2 | 37.14 | 0.30 |

### Views

| View | File | Made by | Checked by |
|---|---|---|---|
| GDS | build/gds/pohsib.gds | `make layout` (layout/pohsib_core.py, then layout/pohsib.py) | DRC and LVS in `signoff run signoff/pohsib_macro.toml` |
| LEF | build/lef/pohsib.lef | `make lef`, Magic's `lef write -hide` from the GDS (layout/lef.tcl), with directions and use set from the pin table | signoff's lef check, and tests/test_views.py against ip/pohsib.sp and verilog/pohsib.v |
| SPICE, schematic | ip/pohsib.sp and the blocks it calls | written by hand | LVS |
| SPICE, extracted | build/extracted/pohsib.spice | signoff's extraction (capacitance only) | every row of signoff/pohsib.toml and macro_line simulate it |
| Symbol | xschem/pohsib.sym, with the testbench xschem/pohsib_tb.sch and xschem/xschemrc | drawn by hand | tests/test_views.py netlists the testbench with xschem in batch and checks the call's port order and the fixture's loads |
| Verilog | verilog/pohsib.v, a black box with VDD and VSS under USE_POWER_PINS | written by hand | tests/test_views.py reads it with Yosys, with and without the power pins, and compares its ports with ip/pohsib.sp and the LEF |

GDS, LEF and extracted netlists are built, never committed.

## Model

The Python model (pohsib/model.py) gives the current of each output k as

    I_k = n(range) I_u,k(T) (1 + s_core (VDD - 3.3 V)) (1 + s_k (VDD - 3.3 V))
    I_u,k(T) = I_u,k (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2)

where n is 10 in the fast range and 1 in the sleep range, and s_k is the output's own slope, s_drain,k + s_mp3 for a sink and s_drain,k for a source. The model bench (pohsib/modelbench.py) fits it at the corner that it is run at, from runs of the drawn core and bias_enable alone through the corner's models and netlists:

| Run | Conditions | Parameters |
|---|---|---|
| core | every output held 2.3 V from its own rail, fast range, 3.3 V at -40, 27 and 85 C, then swept from 2.7 to 3.6 V at the corner's temperature | I_u,k (the 27 C current over 10), tc1 and tc2 (mean relative current), s_core (the sources' slope), s_mp3 (the sinks' slope less the sources') |
| unit | sleep range, so that each output is one unit, each pin held 1.0 V from the other rail as a diode load holds it, swept from 2.7 to 3.6 V | s_drain,k, the unit's slope less the core run's |

The bench then sweeps the whole circuit with its diode loads from 2.7 to 3.6 V in both ranges, and prints the model's worst current error (error_pct), the difference of its line sensitivity from the circuit's (sens_error_pct_per_v, signed slopes, so a slope of the wrong sign is seen), and the line sensitivity that it predicts (sens_pct_per_v). It checks the temperature term on the whole circuit at 3.3 V and a temperature that the fit did not use, 30 C above the corner's or below it at ff_hot (temp_error_pct). Each sweep is checked against a running transient, so a sweep that finds the zero-current state fails. The .noise runs use the SPARSE solver, because KLU breaks .noise.

The parameters on the extracted macro (`make records` at commit 3362b7d):

| Corner | I_u sink / source uA | tc1 ppm/K | tc2 ppm/K2 | s_core %/V | s_mp3 %/V | s_k sink / source %/V |
|---|---|---|---|---|---|---|
| tt | 0.5005 / 0.5002 | -1210 | -3.35 | -0.079 | 0.076 | 0.159 / -0.009 |
| ss_cold | 0.4915 / 0.4914 | -1152 | -3.07 | -0.095 | 0.111 | 0.156 / -0.011 |
| ff_hot | 0.5102 / 0.5098 | -1287 | -3.69 | -0.072 | 0.050 | 0.164 / -0.004 |

Note that s_mp3 is the sinks' slope less the sources' in the core run, so it holds whatever differs between the polarities, not only MP3's own channel-length slope, which the cascode has cut to about 0.01 %/V.

`make records` runs the model over the whole operating area and writes doc/records.md: the current error from 2.7 to 3.6 V and -40 to 85 C in both ranges, untrimmed and at the code that the trim bench writes at each corner, and the charge error of a duty-cycled output against the EN period and duty, taken from the enable settling. The sinks and the sources are given apart: an on-time loses the charge of 1.30 to 1.59 us of a sink's settled current and of 0.45 to 0.55 us of a source's over the corners and ranges (`make records` at commit 3362b7d), because the sources follow PG as soon as the core starts while the sinks also wait for NGD. A 100 us on-time therefore delivers about 1.6 % less than a sink's settled current would and about 0.5 % less than a source's.

## Trim

TRIM0 to TRIM6 set a static two's-complement code that scales every output by one factor g(code). bias_trim switches PMOS segments in parallel with the diode MP1, each through a switch in its drain, so MP3, both sources and the sense device follow the new mirror ratio and nothing is added in series with R. MP1 keeps six units, and with every pin low TRIM6's four units are on, so the default diode is ten units and the untrimmed figures are those of the results table. TRIM4 and TRIM5 switch one and two whole units of the same 1/10 size. TRIM0 to TRIM3 switch stacks of one, two, four and eight 0.47/10 devices, about 0.52 unit for TRIM3, since a narrow device carries more than its width.

| Code | TRIM6 to TRIM0 | Diode, units | Factor g at tt (run below) |
|---|---|---|---|
| -64 | 1000000 | 6.0 | 1.456 |
| 0 (default) | 0000000 | 10.0 | 1 |
| 63 | 0111111 | 13.97 | 0.760 |

The current follows the loop's own equation, g (D/10 + K) = 1 + K + mu ln g, where D is the diode in units, K the sense current over the loop's (about 0.33) and mu the slope of MN1's gate voltage (about 0.07). pohsib/model.py holds it as the product term of the model, with the segments' weights. Its design form uses the design weights and K and mu from the typical corner.

In production the mean of the six outputs is measured at the default code at 27 C and 3.3 V, the code whose g lies nearest 5.0 uA over that mean is computed from the design form, and the code is written. The trim bench does the same at each corner with the factor fitted there, and in each of the 30 mismatch samples at tt with the design form. At each corner it measures every bit alone, fits K and mu from the whole units and the narrow weights from their own runs, and checks the fit against the transistors at both codes of each of the seven carries into TRIM4 to TRIM6. It never sweeps every code.

Figures on the extracted macro, from `make results` at commit 3362b7d (the datasheet's Trim section gives the same run):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed mean at 27 C and 3.3 V, uA | 5.004 | 4.914 | 5.101 |
| code | 0 | -4 | 4 |
| trimmed mean error, % | 0.071 | 0.085 | 0.032 |
| worst output from 5.0 uA, % | 0.088 | 0.090 | 0.095 |
| largest step, % | 0.734 | 0.735 | 0.733 |
| smallest step, % | 0.195 | 0.198 | 0.201 |
| g at code 63 and at code -64 | 0.7599, 1.456 | 0.7600, 1.457 | 0.7598, 1.456 |
| fit against the transistors at the carries, % | 0.035 | 0.034 | 0.035 |
| design form against the fit, worst code, % | 0.052 | 0.051 | 0.067 |
| line sensitivity at the end codes, %/V | 0.125 | 0.131 | 0.128 |

The smallest step is the carry into TRIM4, where the four narrow segments add up to 0.97 unit. In the 30 mismatch samples the trimmed mean lies within 0.49 % of 5.0 uA. The step budget of 0.75 % and the range budget of 0.76 at code 63 leave a window of about 3 % on the narrow segments' weight (see the design notes). The design meets the range budget with almost no margin, 0.7600 at ss_cold, and the step budget with 0.015 % to spare.

## Verification

The project needs `signoff`, the sign-off command installed on the machine. Three configurations are signed off, and only a run whose last line is SIGNOFF PASS is signed off. A check that is not met stands in `signoff/pending` with its reason, and a run with such a row ends in SIGNOFF OPEN. Every row of the specification is met, and no row of the three configurations is on the list. The list holds the design budgets still missed (enable settling of 2.5 us, the output-enable kick and recovery at one crossing, the trim's range at code 63 at one crossing, the range-step charge, the output-enable kick in the sleep range, the 1 MHz ripple of 25 nA in the sleep range and with one sink and one source off, and the coupling of PG and the idle plates), the runs not yet repeated on the supply-rejection layout (the crossings, and the results, records and datasheet), and two items whose reason starts with 'tool:'. One records that signoff does not fail a plain deck whose node set names a node that does not exist, and tests/test_benches.py stands in for that check. The other records that signoff's extraction keeps the body of each rppd strip as a net of its own, whose capacitance the model already holds.

| Configuration | Kind | What it checks |
|---|---|---|
| signoff/pohsib_core.toml | analog | the drawn core alone: zero DRC errors in the kit's deck, an LVS match against the schematic, capacitance extraction, the row core_line at every corner, and the planted layout fault |
| signoff/pohsib_macro.toml | analog | the drawn macro pohsib: DRC, LVS, extraction, the LEF against the layout, and the row macro_line (the line sweep on the extracted macro) at every corner |
| signoff/pohsib.toml | models | the whole circuit from the extracted macro: every row of the specification at tt, ss_cold and ff_hot, the mismatch samples, the project's rows (oe_isolation, line_flat, ripple_1m, oe_kick, oe_recovery, enable_peak_fast, enable_peak_sleep, the model's rows model_slope, model_temperature, model_line and model_line_typ, and the trim's rows trim_error, trim_error_mismatch, trim_step, trim_monotonic, trim_margin, trim_line and trim_line_typ), and the planted circuit faults |

Each configuration includes its locked limits (`signoff/pohsib_core.limits.toml`, `signoff/pohsib_macro.limits.toml`, `signoff/pohsib.limits.toml`). The GDS and the LEF are not committed, so `make layout lef` builds them before any run.

Every bench is a plain ngspice deck or a command. The fixture instantiates the macro pohsib as Xdut, and probes name the schematic's nets, such as xdut.xcore.xloop.x. On the extracted macro, which is flat, signoff renames them for a plain deck and the command benches rename them themselves (xdut.xcore_xloop_x). The core bench has a fixture of its own with the two instances Xenable and Xcore, because signoff/pohsib_core.toml lists pohsib_core alone.

| Bench | What it runs | Figures |
|---|---|---|
| enable | EN step with the supply held, both ranges, then five EN pulses of 2 us every 4 us in the fast range | settle_fast_us, settle_sleep_us, iout_min_pct, peak_fast_pct, peak_sleep_pct, duty_end_pct |
| ramp | supply from 0 V to the corner's supply in 10 us, EN high | settle_fast_us, settle_sleep_us, iout_min_pct |
| line | transient running point, then a DC sweep from 2.7 to 3.6 V, fast range | sens_pct_per_v for each output |
| core | the same sweep in the analog configuration, core drawn, bias_enable as a schematic | sens_pct_per_v |
| loopgain | Tian probe at X and the loop opened at the mirror, in three modes | gain, phase_margin_deg |
| match | EN step, then each output enable low in turn in both ranges | iout_fast_ua, ratio, pair figures, iout_disabled_na, enabled_shift_pct |
| supply | powered down, then running in the fast range | idd_off_na, iout_off_na, overhead_ua |
| ripple | 100 mV peak to peak on the supply at 10 kHz and at 100 kHz in the fast range, then in one run at 1 MHz in the fast range, in the sleep range and with OESNK0 and OESRC0 low, and at 3 MHz in the fast range, each read over whole periods after the outputs settle | ripple_10k_pct, ripple_pct, ripple_1m_pct, ripple_3m_pct (each output's peak to peak over its mean), ripple_sleep_na, ripple_off_na (peak to peak of each enabled output), drift_100k_pct to drift_3m_pct |
| switch | RANGE and output-enable steps while running, fast range | range_settle_us, range_peak_pct, range_charge_fc, oe_dip_pct, oe_recovery_us |
| residual | the injector's current while running, schematic only (no row) | startup_residual_na |
| compliance | transient running point, then each pin moved between the rails by a source between it and its load, both ranges, at ss_cold and ff_hot in `make results` (no row) | iout_nominal_ua, pin_nominal_v, compliance_low_v, compliance_high_v for each output |
| trim | a command at 27 C and 3.3 V with the corner's process and passives: each trim bit alone and the codes at every carry into TRIM4 to TRIM6, the production procedure, and the end codes swept from 2.7 to 3.6 V at the corner's temperature (see Trim) | step_max_pct, step_min_pct, carry_error_pct, code, code_margin, mean_error_pct, output_error_pct, line_end_pct_per_v |
| model | a command: the core and unit runs that fit the model, the whole circuit swept in both ranges, a check at an unfitted temperature and .noise (see Model) | error_pct, sens_error_pct_per_v, sens_pct_per_v, temp_error_pct, noise_na_rms |

Settling is measured from the 50 % point of the EN edge, or from the end of the supply ramp, to the last time an output leaves a 1 % band around its final value. The final value is the mean over the last tenth of a window four times the limit. An output whose final value is below half its nominal current has not started, and its settling time is reported as the whole window. A peak is the largest current after the step over the final value. The excess charge of a range step (range_charge_fc) is the integral of the pin current less its final value, from the step until the output stays within the 1 % band, with sinks and sources both taken in the direction of their settled current, so a current above its final value counts positive. The output-enable figures are those of the five outputs that stay enabled: oe_dip_pct is the largest excursion from the current before the step, and oe_recovery_us the time until the output stays within 1 % of its final value, the mean over the last microsecond of the 10 us that follow the step. The pulsed run reads every output over the last 0.1 us of each on-time, and duty_end_pct is the smallest of them as a share of the output's settled current from the step.

The loop-gain bench finds MN2 (gate on X, between PG and NG) and the MP2 units (gate on PG, drain on X) by their nets, because extraction renumbers the devices and splits MN2 into its fingers. The start-up residual is a device current, which a capacitance-only extraction neither keeps nor moves, so it is read from the schematic by `make residual`.

Five faults are planted by `signoff run` in copies of the project, and each copy redraws its layout:

| Fault | Where | Caught by |
|---|---|---|
| the clamp of the injector gate S takes EN in place of ENB | schematic and layout table | enable_started at ss_cold |
| the switches of SRC1 take the complement of OESRC0 | schematic and layout table | iout_disabled |
| the sense device XMS is drawn and netlisted at 0.3/0.7 in place of 0.3/1.05 | schematic and layout table | model_line_typ at tt, 0.537 %/V (model bench at tt on the schematic of commit 9370312 with the patch applied) |
| the clamp of X takes EN in place of ENB | layout table alone | LVS |
| the drain switches of the TRIM2 and TRIM3 segments take each other's bit | schematic and layout table | trim_monotonic |

The time of one run on one thread, from the extracted half of `make results` at commit 3362b7d (each run folder's wall time, with eight runs at a time on 8 cores while `make records` ran beside them, so the figures are somewhat high), and of the layout steps, from `make layout lef`, `signoff run signoff/pohsib_macro.toml` at commit fbd1348 and the core's figures of commit 4d5ba1a:

| Step | s a run | Runs in `make check` | s |
|---|---|---|---|
| layout scripts, core and macro | 5 | 1, and 4 in the fault copies | 25 |
| LEF | 5 | 1 | 5 |
| DRC, LVS and extraction | 35 (core), 41 (macro) | 2, and LVS again for the layout fault | 90 |
| core | 16 | 3 | 48 |
| macro | 20 to 25 | 3 | 65 |
| enable | 107 to 111 | 3, and 3 for the dead-injector fault | 650 |
| ramp | 85 to 90 | 3 | 260 |
| line | 25 to 30 | 3 | 80 |
| loopgain | 168 to 188 | 3 | 540 |
| match | 78 to 85, 76 to 89 a sample | 3 corners and 30 samples, and 3 for the crossed-enable fault | 2900 |
| supply | 22 to 25 | 2 | 47 |
| ripple | 148 to 153 (`signoff sim` at commit 875907a) | 3 | 450 |
| switch | 65 to 69 | 3 | 200 |
| model | 276 to 289 | 3, and 1 for the sense-length fault | 1120 |
| trim | 232 to 242, 40 to 52 a sample | 3 corners and 30 samples, and 3 for the swapped-bits fault | 2800 |

That is about 9600 CPU seconds, or about 20 minutes on 8 cores and well over an hour on 2, plus the unit tests, the installs and the copies that the faults make. The longest single run, the model bench at ff_hot, takes under 5 minutes. Before the least pivot was lowered (see the design notes) the runs at ss_cold took three to six times as long. The whole `.ci/run` took 1440 s on a clean clone at commit 7dc98f6, on 8 cores. At commit ba7552a, with the ripple bench's idle modes and the row ripple_1m, it took 705 s on a clean clone with an empty HOME, on 8 cores (spec 40 of 40 in 431 s, faults 4 of 4 in 194 s, 441 unit tests).

## Use

On a fresh machine with the PDK, ngspice, KLayout, Magic, xschem, Yosys and `signoff` installed:

| Command | What it does |
|---|---|
| `make layout` | draws build/gds/pohsib_core.gds and the macro build/gds/pohsib.gds |
| `make lef` | writes the macro's LEF, build/lef/pohsib.lef, with Magic |
| `make install table` | simulates the whole circuit at tt, one bench at a time, and writes build/table_tt.md |
| `make results` | every row at three corners on the schematic and on the extracted macro, as the table above |
| `make wiring` | extracts the core and the macro, and tabulates the wiring of PG, NGD, X and NG and what the macro adds to them and to the outputs, against their budgets |
| `make residual` | the start-up residual at three corners, schematic |
| `make crossings` | the crossing corners, outside CI |
| `make records` | the model's long records, untrimmed and trimmed, doc/records.md and its plots |
| `make datasheet` | writes doc/datasheet.md and its plots from the results and records runs |
| `make layout-png` | redraws doc/pohsib_layout.png |
| `bash .ci/run` | installs what the project uses, then runs `make check`: the unit tests and `signoff run` on the three configurations |

`make bench-NAME` runs one bench at tt, and `signoff sim signoff/pohsib.toml NAME --corner ss_cold` runs it at another corner (add `--schematic` for the schematic).

Python code runs on python3 with numpy, scipy, matplotlib and pytest from PyPI (requirements.txt). The layout scripts run in KLayout's own Python, and the LEF script in Magic's Tcl. The CI script also installs make, patch, time and klayout from Debian's packages, and stops if ngspice, Magic, xschem, Yosys or signoff is missing.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the levels pohsib_core and pohsib |
| layout/ | the layout scripts of pohsib_core and of the macro, the LEF script and the script of the macro's picture |
| xschem/ | the macro's symbol, its testbench and the rc file that finds the kit's symbols |
| verilog/ | the macro's black-box module |
| bench/ | one ngspice deck a bench, with the common fixture of loads, ammeters and pin drivers |
| pohsib/ | deck plumbing, measurement, loop-gain, model, wiring, crossing, records, datasheet and table code |
| signoff/ | the three configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| tests/ | unit tests, their own inputs in tests/cases/, files copied from runs in tests/fixtures/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and the model's records (both generated), the design review table, the design notes, the crossings and the layout picture |
