# POHSIB

POHSIB is a duty-cycled bias generator for a battery-charger and buck PMIC on IHP SG13G2. It delivers four sink and two source currents of 5.0 uA in the fast range or 0.5 uA in the sleep range to the PMIC's comparators and error amplifiers, from a 2.7 to 3.6 V battery rail over -40 to 85 C. It uses sg13_hv MOS, rppd and cap_cmim devices only.

The core is a VGS-over-rppd self-biased loop with a simple PMOS mirror. A sense PMOS tied to the supply injects a current into the top of the resistor whose supply slope cancels the mean channel-length slope of the output mirrors, so the delivered current stays flat while the battery rail moves. This nonlinear current compensation follows Zawawi, Choi and Kim, "High PSRR Wide Supply Range Dual-Voltage Reference Circuit for Bio-Implantable Applications" (Section 2 and Appendix A).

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
  |  bias_array     MP3 -> MND diode (line NGD)   <---------+  |
  |                 4 sinks x 10 NMOS units on NGD          |  |
  |                 2 sources x 10 PMOS units on PG <-------+  |
  |                 drain switches for RANGE and OE            |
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
| SNK0 to SNK3 | output | sink currents, into the pin |
| SRC0, SRC1 | output | source currents, out of the pin |

Control pins swing between VSS and VDD.

## Results

Every figure below is untrimmed and comes from `make results` at commit RESULTS_COMMIT. The schematic columns simulate the five blocks as transistors with junction areas and no wire loads, and the extracted columns simulate pohsib_core from its drawn layout (capacitance extracted) with bias_enable as a schematic. A range gives the least and the greatest figure of the six outputs. Mismatch rows are over 30 fixed-seed samples at tt. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, rppd and MIM at wcs) and ff_hot (3.6 V, 85 C, rppd and MIM at bcs). At ff_hot the devices see 3.6 V, above the 3.3 V that the kit's model file states as the highest drain-source voltage of sg13_hv.

RESULTS_TABLE

model_agreement and the stretch row noise_estimate wait for the model and have no figure yet.

Figures that no row holds, from the same extracted runs at tt unless named otherwise:

| Figure | Value | Bench |
|---|---|---|
FIGURES_TABLE

Three crossings of the ranges were also run once by `make crossings` (ff at 2.7 V and 85 C, ss at 2.7 V and -40 C with the passives at bcs, ff at 3.6 V and 85 C with them at wcs). Every block runs and every held row is met there, and the fast-range current spans CROSSING_SPAN uA (doc/crossings.rst).

## Layout

![pohsib_core layout](doc/pohsib_core_layout.png)

pohsib_core is drawn by layout/pohsib_core.py from the kit's PCells, LAYOUT_SIZE. A PMOS row of 52 units (MP1, MP2, MP3, SRC0 and SRC1, ten each, and a dummy at each end) sits in one n-well at the top, the NMOS array of 52 three-device stacks (MND and SNK0 to SNK3) at the bottom, and one horizontal Metal2 track for each drain net between them. The loop (MN1, MN2, R as eight rppd strips, the MIM at X, the sense and start-up devices and the clamps) is on the right, and the drain switches with their inverters are on the left. PG runs over the n-well beside a VDD track, and NGD beside a VSS track away from the switched buses. SHIELD_TEXT

The unit order is common-centroid, as the placement table at the top of the script reads: every group of ten has its centroid at the centre of its row, the sleep units sit on the centre, and MP1 and MP2 alternate. The script refuses a table that breaks these rules. Note that the kit's mismatch model has no position term, so the order cannot move any mismatch row in simulation, and it can only be judged by reading the table.

The extracted wiring of the heavy lines, from `make wiring` at commit RESULTS_COMMIT:

WIRING_TABLE

## Verification

The project needs `signoff`, the sign-off command installed on the machine. Two configurations are signed off, and only a run whose last line is SIGNOFF PASS is signed off. While parts of the specification are still to be built, a run ends in SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason.

| Configuration | Kind | What it checks |
|---|---|---|
| signoff/pohsib_core.toml | analog | the drawn core alone: zero DRC errors in the kit's deck, an LVS match against the schematic, capacitance extraction, the row core_line at every corner, and the planted layout fault |
| signoff/pohsib.toml | models | the whole circuit with the extracted core: every row of the specification at tt, ss_cold and ff_hot, the mismatch samples, the project's row oe_isolation, and the planted circuit faults |

Each configuration includes its locked limits (`signoff/pohsib_core.limits.toml`, `signoff/pohsib.limits.toml`). The GDS is not committed, so `make layout` draws it before either run.

Every bench is a plain ngspice deck. The fixture holds pohsib's two instances itself (Xenable and Xcore), so that probes such as xcore.xloop.x reach their nets when the core is replaced by its extracted netlist.

| Bench | What it runs | Figures |
|---|---|---|
| enable | EN step with the supply held, both ranges | settle_fast_us, settle_sleep_us, iout_min_pct, peak_fast_pct, peak_sleep_pct |
| ramp | supply from 0 V to the corner's supply in 10 us, EN high | settle_fast_us, settle_sleep_us, iout_min_pct |
| line | transient running point, then a DC sweep from 2.7 to 3.6 V, fast range | sens_pct_per_v for each output |
| core | the same sweep in the analog configuration, core drawn, bias_enable as a schematic | sens_pct_per_v |
| loopgain | Tian probe at X and the loop opened at the mirror, in three modes | gain, phase_margin_deg |
| match | EN step, then each output enable low in turn in both ranges | iout_fast_ua, ratio, pair figures, iout_disabled_na, enabled_shift_pct |
| supply | powered down, then running in the fast range | idd_off_na, overhead_ua |
| ripple | 100 mV peak to peak on the supply at 10 kHz, 100 kHz and 1 MHz | ripple_10k_pct, ripple_pct, ripple_1m_pct |
| switch | RANGE and output-enable steps while running (no row) | range_settle_us, range_peak_pct, oe_dip_pct, oe_recovery_us |
| residual | the injector's current while running, schematic only (no row) | startup_residual_na |

Settling is measured from the 50 % point of the EN edge, or from the end of the supply ramp, to the last time an output leaves a 1 % band around its final value. The final value is the mean over the last tenth of a window four times the limit. An output whose final value is below half its nominal current has not started, and its settling time is reported as the whole window. A peak is the largest current after the step over the final value.

The loop-gain bench finds MN2 (gate on X, between PG and NG) and the MP2 units (gate on PG, drain on X) by their nets, because extraction renumbers the devices and splits MN2 into its fingers. The start-up residual is a device current, which a capacitance-only extraction neither keeps nor moves, so it is read from the schematic by `make residual`.

Three faults are planted by `signoff run` in copies of the project, and each copy redraws its layout:

| Fault | Where | Caught by |
|---|---|---|
| the clamp of the injector gate S takes EN in place of ENB | schematic and layout table | enable_started at ss_cold |
| the switches of SRC1 take the complement of OESRC0 | schematic and layout table | iout_disabled |
| the clamp of X takes EN in place of ENB | layout table alone | LVS |

The time of one bench run on one thread, from `make table` at commit TABLE_COMMIT, and of the other steps of `make check`, from CI_RUN:

CPU_TABLE

## Use

On a fresh machine with the PDK, ngspice, KLayout and `signoff` installed:

| Command | What it does |
|---|---|
| `make layout` | draws build/gds/pohsib_core.gds |
| `make install table` | simulates the whole circuit at tt, one bench at a time, and writes build/table_tt.md |
| `make results` | every row at three corners on the schematic and on the extracted core, as the table above |
| `make wiring` | extracts the core and tabulates the wiring of PG, NGD, X and NG against their budgets |
| `make residual` | the start-up residual at three corners, schematic |
| `make crossings` | the crossing corners, outside CI |
| `make layout-png` | redraws doc/pohsib_core_layout.png |
| `bash .ci/run` | installs what the project uses, then runs `make check`: the unit tests and `signoff run` on both configurations |

`make bench-NAME` runs one bench at tt, and `signoff sim signoff/pohsib.toml NAME --corner ss_cold` runs it at another corner (add `--schematic` for the schematic).

Python code runs on python3 with numpy, scipy and pytest from PyPI (requirements.txt). The layout script runs in KLayout's own Python. The CI script also installs make, patch, time and klayout from Debian's packages.

## Files

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the levels pohsib_core and pohsib |
| layout/ | the layout script of pohsib_core and the script of its picture |
| bench/ | one ngspice deck a bench, with the common fixture of loads, ammeters and pin drivers |
| pohsib/ | measurement, loop-gain, wiring, crossing and table code |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| tests/ | unit tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table, the design notes, the crossings and the layout picture |
