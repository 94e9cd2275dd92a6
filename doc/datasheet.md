`make datasheet` wrote this file with pohsib/datasheet.py from build/results/extracted/spec/values.csv and the enable, line, loopgain, match, model, ramp, ripple, supply, switch and trim runs beside it, the model and trim records of ff_hot, ss_cold and tt in build/records, signoff/pohsib.toml with its limits and the pin and pin placement tables of README.md, revision 3362b7d (records 3362b7d).

# POHSIB datasheet

POHSIB is a duty-cycled bias generator for a battery-charger and buck PMIC on IHP SG13G2. It delivers four sink currents (SNK0 to SNK3) and two source currents (SRC0, SRC1) of 5.0 uA in the fast range or 0.5 uA in the sleep range, from a 2.7 to 3.6 V battery rail over -40 to 85 C. It uses sg13_hv MOS, rppd and cap_cmim devices only.

The core is a VGS-over-rppd self-biased loop with a simple PMOS mirror. A sense PMOS tied to the supply injects a current into the top of the resistor, and its supply slope cancels the mean channel-length slope of the output mirrors, so the delivered current stays flat while the battery rail moves. A start-up injector turns itself off once the loop runs, and power-down uses gate clamps. Every output is built from 0.5 uA units in a common-centroid array, and range and output enables act through series switches in the unit drains while the core stays at its fast-range current. The compensation follows Zawawi, Choi and Kim, "High PSRR Wide Supply Range Dual-Voltage Reference Circuit for Bio-Implantable Applications" (Section 2 and Appendix A).

Figures are untrimmed, taken at the default code with every TRIM pin low, except those of the trim bench (the trim rows of the specification and the Trim section). Each is marked extracted, schematic or model with the run that made it. Extracted figures simulate the whole macro pohsib from its drawn layout with its capacitance extracted. Model figures come from the Python model described under Model. Figures that name no other run come from `make results` at 3362b7d.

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

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 2.7 to 3.6 V |
| Temperature | -40 to 85 C |
| Load of each output | a diode-connected sg13_hv device of about 1.0 V, a PMOS from VDD for a sink and an NMOS to VSS for a source |

The figures are simulated at the corners below. rppd and the MIM capacitor take the named ends of their spread, or their typical values where none is named.

| Corner | Process | VDD | Temperature | rppd and MIM |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_cold | ss | 2.7 V | -40 C | wcs |
| ff_hot | ff | 3.6 V | 85 C | bcs |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Control inputs

Every control pin (EN, RANGE, OESNK0 to OESNK3, OESRC0 and OESRC1) must be driven all the way to its rail, VSS or VDD. EN drives the gate of the power-down clamp on PG directly, and that clamp is a PMOS with its source on VDD. An EN high level that stays a PMOS threshold or more below VDD therefore turns the clamp on while the generator runs, so it pulls PG toward VDD and every output loses current. RANGE and the output enables drive the drain switches and the inverters that make their complements, which are fully on or off only at the rails. The output-enable figures hold for control edges of 10 ns through 1 kOhm. An output enable driven with edges of a few ns, as a CMOS gate drives it directly, kicks the other outputs past the design's 10 % budget for a few ns.

## Specification

The table gives every row of the specification and of the project's own configuration, with its limit and its figure at each corner. A row with a two-sided limit, or with none, shows its least and greatest figure over the outputs and modes, and any other row its worst. A stretch row is printed and gates nothing. Mismatch rows are statistics over 30 fixed-seed samples at tt. Rows marked extracted simulate the extracted macro. Rows marked model come from the model bench, which compares the Python model with those transistors and estimates their noise from .noise. Every figure is from `make results` at 3362b7d.

| Row | Parameter | Limit | tt | ss_cold | ff_hot (3.6 V) \* | Source |
|---|---|---|---|---|---|---|
| line_fast | Line sensitivity, fast range, each output, 2.7 to 3.6 V, extracted core | at most 1 %/V | 0.07575 | 0.09261 | 0.07265 | extracted |
| line_fast_typ (stretch) | Line sensitivity at the typical corner | at most 0.3 %/V | 0.07575 | not held | not held | extracted |
| ripple (stretch) | Output ripple, peak to peak, for 100 mV peak-to-peak supply ripple at 100 kHz, fast range | at most 1 % | 0.187 | 0.1637 | 0.2013 | extracted |
| settle_fast | Enable to 1% settling, fast range, each output | at most 5 us | 2.406 | 2.239 | 2.655 | extracted |
| settle_sleep | Enable to 1% settling, sleep range, each output | at most 50 us | 2.603 | 2.393 | 2.927 | extracted |
| enable_started | Smallest final output current after an enable step in either range, as a share of its nominal value (never stuck at zero) | at least 50 % | 100 | 104.4 | 93.05 | extracted |
| ramp_settle_fast | Supply ramp from 0 V in 10 us with enable high, 1% settling after the ramp ends, fast range, each output | at most 5 us | 0 | 0 | 0.002373 | extracted |
| ramp_settle_sleep | Supply ramp from 0 V in 10 us with enable high, 1% settling after the ramp ends, sleep range, each output | at most 50 us | 0.2736 | 0.1429 | 0.3563 | extracted |
| ramp_started | Smallest output current at the end of either ramp, as a share of its nominal value (never stuck at zero) | at least 50 % | 100 | 104.4 | 93.05 | extracted |
| loop_gain | Core loop gain at its non-zero operating point, current loop opened at the PMOS mirror | at most 1 | 0.08497 | 0.06515 | 0.1125 | extracted |
| phase_margin | Core loop phase margin at its operating point, fast range, sleep range and all outputs disabled | at least 45 deg | 69.87 | 69.3 | 70.5 | extracted |
| ratio | Fast-to-sleep current ratio, each output | 9.7 to 10.3 | 9.996 to 9.998 | 9.995 to 9.997 | 9.994 to 9.997 | extracted |
| ratio_sigma_sink | Fast-to-sleep ratio mismatch of a sink output, sigma over mean | sigma/mean at most 0.01 | 0.004499 | not held | not held | extracted |
| ratio_sigma_source | Fast-to-sleep ratio mismatch of a source output, sigma over mean | sigma/mean at most 0.01 | 0.004075 | not held | not held | extracted |
| mismatch_fast_sink | Output-to-output mismatch, fast range, two sinks, sigma of their difference over their mean, untrimmed | sigma at most 1 % | 0.2448 | not held | not held | extracted |
| mismatch_fast_source | Output-to-output mismatch, fast range, two sources, sigma of their difference over their mean, untrimmed | sigma at most 1 % | 0.2177 | not held | not held | extracted |
| mismatch_sleep_sink | Output-to-output mismatch, sleep range, two sinks, sigma of their difference over their mean, untrimmed | sigma at most 2 % | 0.8472 | not held | not held | extracted |
| mismatch_sleep_source | Output-to-output mismatch, sleep range, two sources, sigma of their difference over their mean, untrimmed | sigma at most 2 % | 0.7317 | not held | not held | extracted |
| iout_typ | Output current, fast range, each output, before trim | 4.5 to 5.5 uA | 5.002 to 5.004 | not held | not held | extracted |
| iout_corners | Output current, fast range, each output, whole circuit at every corner | 2.5 to 7.5 uA | 5.002 to 5.004 | 5.222 to 5.229 | 4.652 to 4.66 | extracted |
| iout_disabled | Output current with its output enable low, each output | at most 50 nA | 0.5188 | 0.3889 | 0.6838 | extracted |
| overhead | Supply current beyond the delivered outputs, fast range, 3.3 V | at most 40 uA | 17.99 | not held | not held | extracted |
| idd_off | Powered-down supply current, 3.6 V, 85 C | at most 20 nA | not held | not held | 1.366 | extracted |
| model_agreement | Python model against the transistors, output current, worst over outputs, ranges and supplies | at most 2 % | 0.05109 | 0.05441 | 0.08408 | model |
| noise_estimate (stretch) | Output noise, 0.1 Hz to 100 kHz, an estimate from .noise | none | 0.1481 to 1.364 | 0.1456 to 1.348 | 0.1464 to 1.344 | model |
| oe_isolation | Largest current shift of an enabled output while another output enable is low, both ranges | at most 1 % | 0.009272 | 0.002069 | 0.01534 | extracted |
| line_flat | Line sensitivity, fast range, each output, 2.7 to 3.6 V, against the design's budget | at most 0.12 %/V | 0.07575 | 0.09261 | 0.07265 | extracted |
| oe_kick | Largest excursion of an enabled output while another output enable steps, control edges of 10 ns through 1 kOhm, fast range | at most 10 % | 6.738 | 4.958 | 6.982 | extracted |
| oe_recovery | Time for an enabled output to return within 1 % after another output enable steps, fast range | at most 0.5 us | 0.2999 | 0.2748 | 0.2209 | extracted |
| enable_peak_fast | Largest output current after an enable step over its final value, fast range | at most 130 % | 100 | 100.2 | 100 | extracted |
| enable_peak_sleep | Largest output current after an enable step over its final value, sleep range | at most 130 % | 101.9 | 103.5 | 100 | extracted |
| model_slope | Model's line sensitivity less the transistors', 2.7 to 3.6 V, each output, both ranges | at most 0.05 %/V | 0.01688 | 0.01964 | 0.01917 | model |
| model_temperature | Model against the transistors at 3.3 V and a temperature that its fit did not use, each output, both ranges | at most 2 % | 0.03431 | 0.04594 | 0.04991 | model |
| model_line | Line sensitivity that the model predicts, each output, both ranges | at most 0.7 %/V | 0.08797 | 0.1054 | 0.09182 | model |
| model_line_typ | Line sensitivity that the model predicts at the typical corner, each output, both ranges | at most 0.3 %/V | 0.08797 | not held | not held | model |
| trim_error | Mean of the six outputs after trim, 27 C and 3.3 V, from 5.0 uA, fast range | at most 1 % | 0.07073 | 0.08537 | 0.03182 | extracted |
| trim_error_mismatch | Mean of the six outputs after trim with the design form of the trim term, every mismatch sample | every sample at most 1 % | 0.4874 | not held | not held | extracted |
| trim_step | Largest current step between adjacent trim codes | at most 0.75 % | 0.7342 | 0.7355 | 0.7325 | extracted |
| trim_monotonic | Smallest current step between adjacent trim codes, which must stay above zero | at least 0.01 % | 0.1953 | 0.1977 | 0.201 | extracted |
| trim_margin | Codes between the trimmed code and the nearer end of the code range | at least 4 | 63 | 60 | 59 | extracted |
| trim_line | Line sensitivity at both end codes, each output, 2.7 to 3.6 V | at most 1 %/V | 0.1254 | 0.1313 | 0.1279 | extracted |
| trim_line_typ | Line sensitivity at both end codes at the typical corner, each output, 2.7 to 3.6 V | at most 0.3 %/V | 0.1254 | not held | not held | extracted |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Characteristics

The figures in this section are printed by the benches but held by no row. Each is the greatest over the six outputs, extracted, from `make results` at 3362b7d, unless it says otherwise.

### Supply

![Output current against supply](datasheet_supply.png)

The fast-range output current over the supply sweep of the line bench, as its change from the value at 3.3 V, with the sinks and the sources each averaged. Extracted, `make results` at 3362b7d. The sweep above 3.3 V runs beyond the highest drain-source voltage of sg13_hv that the kit's model file states.

### Temperature

![Output current against temperature](datasheet_temperature.png)

Output current at 3.3 V over -40 to 85 C in both ranges, from the model fitted at each corner, which keeps that corner's process and passives. Model, from `make records` at 3362b7d.

### Enable

![Output currents after an EN step](datasheet_enable.png)

Output currents after an EN step at tt, fast range on the left and sleep range on the right, with the sinks and the sources each averaged. Extracted, enable bench, `make results` at 3362b7d.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Peak after an enable step, fast range (%) | 100 | 100.2 | 100 | enable, peak_fast_pct |
| Peak after an enable step, sleep range (%) | 101.9 | 103.5 | 100 | enable, peak_sleep_pct |
| Lost time of an on-time, sinks, fast range (us) | 1.320 | 1.302 | 1.388 | enable, from the waveforms |
| Lost time of an on-time, sinks, sleep range (us) | 1.506 | 1.439 | 1.594 | enable, from the waveforms |
| Lost time of an on-time, sources, fast range (us) | 0.445 | 0.448 | 0.469 | enable, from the waveforms |
| Lost time of an on-time, sources, sleep range (us) | 0.532 | 0.516 | 0.550 | enable, from the waveforms |

A peak is the largest current after the step over the final value. The lost time is the charge that an output misses while it starts, expressed as the time that its settled current takes to deliver it, the largest of its group. A duty-cycled output misses this charge at every on-time. The sources follow PG as soon as the core starts, while the sinks also wait for NGD to charge, so the two groups are given apart. The charge error against the EN period and duty is in the records (see Records).

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

### Range and output-enable steps

![Output currents through range and output-enable steps](datasheet_switch.png)

Output currents at tt after EN rises at 1 us, as RANGE falls at 10 us and rises at 20 us, OESNK0 falls at 30 us and rises at 40 us, and OESRC1 falls at 50 us and rises at 60 us. The axis is cut at 8 uA, so the short peaks after the sleep-to-fast step run off the top. Extracted, switch bench, `make results` at 3362b7d.

| Figure | Value | Bench, figure |
|---|---|---|
| Settling to 1 % after a fast-to-sleep range step | 0.9531 us | switch, range_settle_us |
| Settling to 1 % after a sleep-to-fast range step | 0.8088 us | switch, range_settle_us |
| Peak after a sleep-to-fast range step, each output | 141.1 to 229.4 % | switch, range_peak_pct |
| Excess charge of a sleep-to-fast range step, each output | -350.8 to -84.56 fC | switch, range_charge_fc |
| Largest shift of the other outputs when an output enable steps, control edges of 10 ns through 1 kOhm | 6.738 % | switch, oe_dip_pct |
| Return of the other outputs to within 1 % | 0.2999 us | switch, oe_recovery_us |

The excess charge is the integral of the pin current less its final fast-range value, from the step until the output stays within 1 % of that value. Sinks and sources alike are taken in the direction of their settled current, so a current above its final value counts positive and a dip negative.

### Supply ripple

![Output ripple against ripple frequency](datasheet_ripple.png)

Output ripple, peak to peak, for 100 mV peak to peak on the supply in the fast range, the greatest over the six outputs at each corner. Extracted, ripple bench, `make results` at 3362b7d.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Ripple at 10 kHz (%) | 0.0198 | 0.01963 | 0.02486 | ripple, ripple_10k_pct |
| Ripple at 100 kHz (%) | 0.187 | 0.1637 | 0.2013 | ripple, ripple_pct |
| Ripple at 1 MHz (%) | 1.281 | 1.322 | 1.284 | ripple, ripple_1m_pct |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

### Mismatch and leakage

Over 30 fixed-seed mismatch samples at tt, the fast-range current of an output has a mean of 4.987 uA and a sigma of 0.04473 uA (0.8969 %), taken over the six outputs of every sample (match bench, iout_fast_ua). Extracted, `make results` at 3362b7d.

With EN low, each output still passes the leakage below (supply bench, iout_off_na, read in its EN-low window). The supply bench runs only at the corners of its rows.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Powered-down output current (nA) | 7.352e-05 | not run | 0.01382 | supply, iout_off_na |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Trim

TRIM0 to TRIM6 set a static code in two's complement, with TRIM6 the sign, that scales every output in both ranges by one factor g(code). With every pin low the code is 0, the default, and the outputs carry their untrimmed current. A higher code gives a lower current. Like the other control pins, the trim pins must be driven to VSS or VDD. Each pin switches a PMOS segment beside the diode MP1 at its drain, so the mirror ratio of MP3, both sources and the sense device changes while nothing is added in series with R.

| Code | TRIM6 to TRIM0 | Diode (units) | g |
|---|---|---|---|
| -64 | 1000000 | 6 | 1.456 |
| -1 | 1111111 | 9.967 | 1.003 |
| 0 (default) | 0000000 | 10 | 1 |
| 1 | 0000001 | 10.07 | 0.9949 |
| 63 | 0111111 | 13.97 | 0.7599 |

The diode size and g are those fitted at tt on the extracted macro, from `make records` at 3362b7d. The current follows the loop's own equation

    g (D/10 + K) = 1 + K + mu ln g

where D is the diode in units (10 at the default code), K the sense current over the loop current and mu the relative slope of MN1's gate voltage. Its design form takes K = 0.333, mu = 0.0688 and the segment weights 0.0646, 0.1293, 0.2585, 0.517, 1, 2, 4 units for TRIM0 to TRIM6.

### Production trim

The code is set once in production. With every TRIM pin low, the generator runs in the fast range at 27 C and 3.3 V and the mean of the six output currents is measured. The target factor is 5.0 uA over that mean, and the code whose g in the design form lies nearest the target is written to TRIM0 to TRIM6.

The trim bench follows the same procedure at each corner on the whole circuit, with g fitted at that corner from each bit alone and checked against the transistors at both codes of each carry into TRIM4 to TRIM6. A step is the change of current from one code to the next, g(c) / g(c + 1) - 1, over every code of the fitted form and at each of those carries. The line sensitivity is that of the worst output at either end code from 2.7 to 3.6 V at the corner's temperature. Extracted, trim bench, `make results` at 3362b7d.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Untrimmed mean at 27 C and 3.3 V (uA) | 5.004 | 4.914 | 5.101 | trim, untrimmed_ua |
| Code written | 0 | -4 | 4 | trim, code |
| Codes to the nearer end | 63 | 60 | 59 | trim, code_margin |
| Trimmed mean from 5.0 uA (%) | 0.07073 | 0.08537 | 0.03182 | trim, mean_error_pct |
| Worst output from 5.0 uA (%) | 0.08778 | 0.09017 | 0.09483 | trim, output_error_pct |
| Largest step (%) | 0.7342 | 0.7355 | 0.7325 | trim, step_max_pct |
| Smallest step (%) | 0.1953 | 0.1977 | 0.201 | trim, step_min_pct |
| g at code 63 | 0.7599 | 0.76 | 0.7598 | trim, range_low |
| g at code -64 | 1.456 | 1.457 | 1.456 | trim, range_high |
| Fit against the transistors at the carries (%) | 0.03525 | 0.03415 | 0.03451 | trim, carry_error_pct |
| Design form against the fit, worst code (%) | 0.05168 | 0.05051 | 0.06696 | trim, design_error_pct |
| Line sensitivity at the end codes (%/V) | 0.1254 | 0.1313 | 0.1279 | trim, line_end_pct_per_v |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

In each of 30 fixed-seed mismatch samples at tt the bench trims with the design form. The trimmed mean lies within 0.4874 % of 5.0 uA there, with codes from -5 to 4 (trim, mean_error_pct and code). Extracted, `make results` at 3362b7d.

### Trimmed current over temperature and supply

![Trimmed output current against temperature](datasheet_trim.png)

The trimmed current is the model's current times g of the code that the trim bench wrote at the same corner, shown in the fast range at 2.7, 3.3 and 3.6 V, with the sinks and the sources each averaged. At any one temperature these curves lie within 0.1427 % of each other, so they overlap. The model is fitted from the core alone at the default code. In the model g is one factor for every output and both ranges, fitted at 27 C and 3.3 V, with no temperature or supply term of its own, so these figures take the trim as independent of temperature and supply. The table gives the output farthest from its nominal current at -40, -15, 0, 27, 55 and 85 C and 2.7, 3, 3.3 and 3.6 V, the same in both ranges. The records give the error at each of these points (see Records).

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Code | 0 | -4 | 4 | trim record, code |
| Worst of the sinks from nominal (%) | -8.10 at 2.7 V, 85 C (SNK2) | -7.66 at 2.7 V, 85 C (SNK0) | -8.75 at 2.7 V, 85 C (SNK1) | model and trim records |
| Worst of the sources from nominal (%) | -8.14 at 3.6 V, 85 C (SRC0) | -7.68 at 3.6 V, 85 C (SRC1) | -8.81 at 3.6 V, 85 C (SRC1) | model and trim records |

Model and trim records, from `make records` at 3362b7d.

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Model

The Python model predicts the output current over the whole operating area, and records too long for CI use it. Each output k delivers

    I_k = n(range) I_u,k(T) (1 + s_core (VDD - 3.3 V)) (1 + s_k (VDD - 3.3 V))
    I_u,k(T) = I_u,k (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2)

where n is 10 in the fast range and 1 in the sleep range, and I_u,k is the unit current of output k at 3.3 V and 27 C. s_core is the supply slope of the core current, which the sense branch sets. s_k is the output's own slope, the drain slope of its unit (s_k = s_drain,k) for a source, with the slope of MP3 added (s_k = s_drain,k + s_mp3) for a sink.

The model bench fits the parameters at each corner from runs of the core alone, swept over the supply and stepped in temperature, and from one unit of each output, its pin held 1.0 V from the other rail as a diode load holds it, swept over the supply so that its drain voltage follows the supply. Each column keeps its corner's process and passives. Model, from `make records` at 3362b7d.

| Parameter | Unit | tt | ss_cold | ff_hot (3.6 V) \* |
|---|---|---|---|---|
| I_u,k, sinks | uA | 0.5005 | 0.4915 | 0.5102 |
| I_u,k, sources | uA | 0.5002 | 0.4914 | 0.5098 |
| tc1 | ppm/K | -1210 | -1152 | -1287 |
| tc2 | ppm/K2 | -3.346 | -3.074 | -3.685 |
| s_core | %/V | -0.07856 | -0.09485 | -0.07204 |
| s_mp3 | %/V | 0.07618 | 0.1113 | 0.05029 |
| s_drain,k, sinks | %/V | 0.08285 | 0.04481 | 0.1135 |
| s_drain,k, sources | %/V | -0.009402 | -0.01055 | -0.003501 |
| s_k, sinks | %/V | 0.159 | 0.1561 | 0.1638 |
| s_k, sources | %/V | -0.009402 | -0.01055 | -0.003501 |
| fitted on |  | extracted | extracted | extracted |
| run |  | `make records` at 3362b7d | `make records` at 3362b7d | `make records` at 3362b7d |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

The model bench then compares the model with the whole circuit at the same corner, swept over the supply in both ranges. The temperature error is taken at a temperature that the fit did not use. The noise is an estimate from .noise, integrated from 0.1 Hz to 100 kHz, because the devices of ngspice are silent in transient. Each figure is the worst over the six outputs, from `make results` at 3362b7d.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Current error, fast range (%) | 0.009651 | 0.03895 | 0.02776 | model, error_pct |
| Current error, sleep range (%) | 0.05109 | 0.05441 | 0.08408 | model, error_pct |
| Line sensitivity error, fast range (%/V) | 0.01221 | 0.01964 | 0.01917 | model, sens_error_pct_per_v |
| Line sensitivity error, sleep range (%/V) | 0.01688 | 0.002601 | 0.01423 | model, sens_error_pct_per_v |
| Temperature of the check (C) | 57 | -10 | 55 | model |
| Current error at the check temperature, both ranges (%) | 0.03431 | 0.04594 | 0.04991 | model, temp_error_pct |
| Noise estimate, fast range (nA rms) | 1.364 | 1.348 | 1.344 | model, noise_na_rms |
| Noise estimate, sleep range (nA rms) | 0.1564 | 0.1545 | 0.1538 | model, noise_na_rms |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Layout

![pohsib layout](pohsib_layout.png)

The macro pohsib holds the core pohsib_core as drawn, with bias_enable drawn in the corner right of the trim block. VDD and VSS run as Metal5 straps along the two long sides, the outputs leave on the left edge and the inputs on the right.

Pins are placed as below, with y from the macro's lower-left corner, as the Layout section of the README gives them from `make layout`.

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

## Records

Records too long for CI are made with the model and are kept in [Long records from the model](records.md). They include the untrimmed and the trimmed current error over temperature and supply at each corner, and the charge error of a duty-cycled output against the EN period and duty, for the sinks and the sources apart, from the lost time of the enable runs.
