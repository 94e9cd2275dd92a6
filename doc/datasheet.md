`make datasheet` wrote this file with pohsib/datasheet.py from build/results/extracted/spec/values.csv and the enable, line, loopgain, match, model, ramp, ripple, supply and switch runs beside it, the model records of ff_hot, ss_cold and tt in build/records, signoff/pohsib.toml with its limits and the pin table of README.md, revision 4d5ba1a (model records 4d5ba1a).

# POHSIB datasheet

POHSIB is a duty-cycled bias generator for a battery-charger and buck PMIC on IHP SG13G2. It delivers four sink currents (SNK0 to SNK3) and two source currents (SRC0, SRC1) of 5.0 uA in the fast range or 0.5 uA in the sleep range, from a 2.7 to 3.6 V battery rail over -40 to 85 C. It uses sg13_hv MOS, rppd and cap_cmim devices only.

The core is a VGS-over-rppd self-biased loop with a simple PMOS mirror. A sense PMOS tied to the supply injects a current into the top of the resistor, and its supply slope cancels the mean channel-length slope of the output mirrors, so the delivered current stays flat while the battery rail moves. A start-up injector turns itself off once the loop runs, and power-down uses gate clamps. Every output is built from 0.5 uA units in a common-centroid array, and range and output enables act through series switches in the unit drains while the core stays at its fast-range current. The compensation follows Zawawi, Choi and Kim, "High PSRR Wide Supply Range Dual-Voltage Reference Circuit for Bio-Implantable Applications" (Section 2 and Appendix A).

Every figure in this datasheet is untrimmed, and each is marked extracted, schematic or model with the run that made it. Extracted figures simulate pohsib_core from its drawn layout with its capacitance extracted, and bias_enable as a schematic. Model figures come from the Python model described under Model. Figures that name no other run come from `make results` at 4d5ba1a.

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

Every control pin (EN, RANGE, OESNK0 to OESNK3, OESRC0 and OESRC1) must be driven all the way to its rail, VSS or VDD. EN drives the gate of the power-down clamp on PG directly, and that clamp is a PMOS with its source on VDD. An EN high level that stays a PMOS threshold or more below VDD therefore turns the clamp on while the generator runs, so it pulls PG toward VDD and every output loses current. RANGE and the output enables drive the drain switches and the inverters that make their complements, which are fully on or off only at the rails.

## Specification

The table gives every row of the specification and of the project's own configuration, with its limit and its figure at each corner. A row with a two-sided limit, or with none, shows its least and greatest figure over the outputs and modes, and any other row its worst. A stretch row is printed and gates nothing. Mismatch rows are statistics over 30 fixed-seed samples at tt. Rows marked extracted simulate the whole circuit with the extracted core. Rows marked model come from the model bench, which compares the Python model with those transistors and estimates their noise from .noise. Every figure is from `make results` at 4d5ba1a.

| Row | Parameter | Limit | tt | ss_cold | ff_hot (3.6 V) \* | Source |
|---|---|---|---|---|---|---|
| line_fast | Line sensitivity, fast range, each output, 2.7 to 3.6 V, extracted core | at most 1 %/V | 0.08181 | 0.09096 | 0.07699 | extracted |
| line_fast_typ (stretch) | Line sensitivity at the typical corner | at most 0.3 %/V | 0.08181 | not held | not held | extracted |
| ripple (stretch) | Output ripple, peak to peak, for 100 mV peak-to-peak supply ripple at 100 kHz, fast range | at most 1 % | 0.1753 | 0.1751 | 0.1868 | extracted |
| settle_fast | Enable to 1% settling, fast range, each output | at most 5 us | 2.269 | 2.124 | 2.494 | extracted |
| settle_sleep | Enable to 1% settling, sleep range, each output | at most 50 us | 2.47 | 2.295 | 2.784 | extracted |
| enable_started | Smallest final output current after an enable step in either range, as a share of its nominal value (never stuck at zero) | at least 50 % | 100 | 104.4 | 93.04 | extracted |
| ramp_settle_fast | Supply ramp from 0 V in 10 us with enable high, 1% settling after the ramp ends, fast range, each output | at most 5 us | 0 | 0 | 0.001759 | extracted |
| ramp_settle_sleep | Supply ramp from 0 V in 10 us with enable high, 1% settling after the ramp ends, sleep range, each output | at most 50 us | 0.2679 | 0.159 | 0.3448 | extracted |
| ramp_started | Smallest output current at the end of either ramp, as a share of its nominal value (never stuck at zero) | at least 50 % | 100 | 104.4 | 93.04 | extracted |
| loop_gain | Core loop gain at its non-zero operating point, current loop opened at the PMOS mirror | at most 1 | 0.08496 | 0.06513 | 0.1125 | extracted |
| phase_margin | Core loop phase margin at its operating point, fast range, sleep range and all outputs disabled | at least 45 deg | 70 | 69.43 | 70.63 | extracted |
| ratio | Fast-to-sleep current ratio, each output | 9.7 to 10.3 | 9.996 to 9.998 | 9.995 to 9.997 | 9.994 to 9.997 | extracted |
| ratio_sigma_sink | Fast-to-sleep ratio mismatch of a sink output, sigma over mean | sigma/mean at most 0.01 | 0.006084 | not held | not held | extracted |
| ratio_sigma_source | Fast-to-sleep ratio mismatch of a source output, sigma over mean | sigma/mean at most 0.01 | 0.005508 | not held | not held | extracted |
| mismatch_fast_sink | Output-to-output mismatch, fast range, two sinks, sigma of their difference over their mean, untrimmed | sigma at most 1 % | 0.2527 | not held | not held | extracted |
| mismatch_fast_source | Output-to-output mismatch, fast range, two sources, sigma of their difference over their mean, untrimmed | sigma at most 1 % | 0.2642 | not held | not held | extracted |
| mismatch_sleep_sink | Output-to-output mismatch, sleep range, two sinks, sigma of their difference over their mean, untrimmed | sigma at most 2 % | 0.8879 | not held | not held | extracted |
| mismatch_sleep_source | Output-to-output mismatch, sleep range, two sources, sigma of their difference over their mean, untrimmed | sigma at most 2 % | 0.8282 | not held | not held | extracted |
| iout_typ | Output current, fast range, each output, before trim | 4.5 to 5.5 uA | 5.002 to 5.004 | not held | not held | extracted |
| iout_corners | Output current, fast range, each output, whole circuit at every corner | 2.5 to 7.5 uA | 5.002 to 5.004 | 5.221 to 5.229 | 4.652 to 4.66 | extracted |
| iout_disabled | Output current with its output enable low, each output | at most 50 nA | 0.5203 | 0.3901 | 0.6857 | extracted |
| overhead | Supply current beyond the delivered outputs, fast range, 3.3 V | at most 40 uA | 17.99 | not held | not held | extracted |
| idd_off | Powered-down supply current, 3.6 V, 85 C | at most 20 nA | not held | not held | 1.177 | extracted |
| model_agreement | Python model against the transistors, output current, worst over outputs, ranges and supplies | at most 2 % | 0.04995 | 0.05483 | 0.08342 | model |
| noise_estimate (stretch) | Output noise, 0.1 Hz to 100 kHz, an estimate from .noise | none | 0.1481 to 1.364 | 0.1456 to 1.347 | 0.1464 to 1.344 | model |
| oe_isolation | Largest current shift of an enabled output while another output enable is low, both ranges | at most 1 % | 0.009599 | 0.002051 | 0.01591 | extracted |
| line_flat | Line sensitivity, fast range, each output, 2.7 to 3.6 V, against the design's budget | at most 0.12 %/V | 0.08181 | 0.09096 | 0.07699 | extracted |
| oe_kick | Largest excursion of an enabled output while another output enable steps, fast range | at most 10 % | 6.491 | 4.832 | 7.203 | extracted |
| oe_recovery | Time for an enabled output to return within 1 % after another output enable steps, fast range | at most 0.5 us | 0.2559 | 0.2375 | 0.2015 | extracted |
| enable_peak_fast | Largest output current after an enable step over its final value, fast range | at most 130 % | 100.9 | 101.3 | 100 | extracted |
| enable_peak_sleep | Largest output current after an enable step over its final value, sleep range | at most 130 % | 104.1 | 104.9 | 102.5 | extracted |
| model_slope | Model's line sensitivity less the transistors', 2.7 to 3.6 V, each output, both ranges | at most 0.05 %/V | 0.01688 | 0.01964 | 0.01917 | model |
| model_temperature | Model against the transistors at 3.3 V and a temperature that its fit did not use, each output, both ranges | at most 2 % | 0.03418 | 0.04596 | 0.04917 | model |
| model_line | Line sensitivity that the model predicts, each output, both ranges | at most 0.7 %/V | 0.0868 | 0.09538 | 0.09616 | model |
| model_line_typ | Line sensitivity that the model predicts at the typical corner, each output, both ranges | at most 0.3 %/V | 0.0868 | not held | not held | model |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Characteristics

The figures in this section are printed by the benches but held by no row. Each is the greatest over the six outputs, extracted, from `make results` at 4d5ba1a, unless it says otherwise.

### Supply

![Output current against supply](datasheet_supply.png)

The fast-range output current over the supply sweep of the line bench, as its change from the value at 3.3 V, with the sinks and the sources each averaged. Extracted, `make results` at 4d5ba1a. The sweep above 3.3 V runs beyond the highest drain-source voltage of sg13_hv that the kit's model file states.

### Temperature

![Output current against temperature](datasheet_temperature.png)

Output current at 3.3 V over -40 to 85 C in both ranges, from the model fitted at each corner, which keeps that corner's process and passives. Model, from `make records` at 4d5ba1a.

### Enable

![Output currents after an EN step](datasheet_enable.png)

Output currents after an EN step at tt, fast range on the left and sleep range on the right, with the sinks and the sources each averaged. Extracted, enable bench, `make results` at 4d5ba1a.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Peak after an enable step, fast range (%) | 100.9 | 101.3 | 100 | enable, peak_fast_pct |
| Peak after an enable step, sleep range (%) | 104.1 | 104.9 | 102.5 | enable, peak_sleep_pct |
| Lost time of an on-time, sinks, fast range (us) | 1.237 | 1.226 | 1.298 | enable, from the waveforms |
| Lost time of an on-time, sinks, sleep range (us) | 1.427 | 1.367 | 1.507 | enable, from the waveforms |
| Lost time of an on-time, sources, fast range (us) | 0.363 | 0.372 | 0.380 | enable, from the waveforms |
| Lost time of an on-time, sources, sleep range (us) | 0.450 | 0.441 | 0.460 | enable, from the waveforms |

A peak is the largest current after the step over the final value. The lost time is the charge that an output misses while it starts, expressed as the time that its settled current takes to deliver it, the largest of its group. A duty-cycled output misses this charge at every on-time. The sources follow PG as soon as the core starts, while the sinks also wait for NGD to charge, so the two groups are given apart. The charge error against the EN period and duty is in the records (see Records).

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

### Range and output-enable steps

![Output currents through range and output-enable steps](datasheet_switch.png)

Output currents at tt after EN rises at 1 us, as RANGE falls at 10 us and rises at 20 us, OESNK0 falls at 30 us and rises at 40 us, and OESRC1 falls at 50 us and rises at 60 us. The axis is cut at 8 uA, so the short peaks after the sleep-to-fast step run off the top. Extracted, switch bench, `make results` at 4d5ba1a.

| Figure | Value | Bench, figure |
|---|---|---|
| Settling to 1 % after a fast-to-sleep range step | 0.9506 us | switch, range_settle_us |
| Settling to 1 % after a sleep-to-fast range step | 0.8066 us | switch, range_settle_us |
| Peak after a sleep-to-fast range step, each output | 140.8 to 228.6 % | switch, range_peak_pct |
| Excess charge of a sleep-to-fast range step, each output | -351.3 to -85.14 fC | switch, range_charge_fc |
| Largest shift of the other outputs when an output enable steps | 6.491 % | switch, oe_dip_pct |
| Return of the other outputs to within 1 % | 0.2559 us | switch, oe_recovery_us |

The excess charge is the integral of the pin current less its final fast-range value, from the step until the output stays within 1 % of that value. Sinks and sources alike are taken in the direction of their settled current, so a current above its final value counts positive and a dip negative.

### Supply ripple

![Output ripple against ripple frequency](datasheet_ripple.png)

Output ripple, peak to peak, for 100 mV peak to peak on the supply in the fast range, the greatest over the six outputs at each corner. Extracted, ripple bench, `make results` at 4d5ba1a.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Ripple at 10 kHz (%) | 0.01882 | 0.02276 | 0.02381 | ripple, ripple_10k_pct |
| Ripple at 100 kHz (%) | 0.1753 | 0.1751 | 0.1868 | ripple, ripple_pct |
| Ripple at 1 MHz (%) | 1.246 | 1.296 | 1.254 | ripple, ripple_1m_pct |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

### Mismatch and leakage

Over 30 fixed-seed mismatch samples at tt, the fast-range current of an output has a mean of 5.009 uA and a sigma of 0.0514 uA (1.026 %), taken over the six outputs of every sample (match bench, iout_fast_ua). Extracted, `make results` at 4d5ba1a.

With EN low, each output still passes the leakage below (supply bench, iout_off_na, read in its EN-low window). The supply bench runs only at the corners of its rows.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Powered-down output current (nA) | 7.352e-05 | not run | 0.01382 | supply, iout_off_na |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Model

The Python model predicts the output current over the whole operating area, and records too long for CI use it. Each output k delivers

    I_k = n(range) I_u,k(T) (1 + s_core (VDD - 3.3 V)) (1 + s_k (VDD - 3.3 V))
    I_u,k(T) = I_u,k (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2)

where n is 10 in the fast range and 1 in the sleep range, and I_u,k is the unit current of output k at 3.3 V and 27 C. s_core is the supply slope of the core current, which the sense branch sets. s_k is the output's own slope, the drain slope of its unit (s_k = s_drain,k) for a source, with the slope of MP3 added (s_k = s_drain,k + s_mp3) for a sink.

The model bench fits the parameters at each corner from runs of the core alone, swept over the supply and stepped in temperature, and from one unit of each output, its pin held 1.0 V from the other rail as a diode load holds it, swept over the supply so that its drain voltage follows the supply. Each column keeps its corner's process and passives. Model, from `make records` at 4d5ba1a.

| Parameter | Unit | tt | ss_cold | ff_hot (3.6 V) \* |
|---|---|---|---|---|
| I_u,k, sinks | uA | 0.5004 | 0.4914 | 0.5102 |
| I_u,k, sources | uA | 0.5002 | 0.4913 | 0.5097 |
| tc1 | ppm/K | -1210 | -1152 | -1287 |
| tc2 | ppm/K2 | -3.346 | -3.073 | -3.685 |
| s_core | %/V | -0.07226 | -0.08483 | -0.0677 |
| s_mp3 | %/V | 0.07617 | 0.1113 | 0.05028 |
| s_drain,k, sinks | %/V | 0.08285 | 0.04481 | 0.1135 |
| s_drain,k, sources | %/V | -0.0094 | -0.01055 | -0.0035 |
| s_k, sinks | %/V | 0.159 | 0.1561 | 0.1638 |
| s_k, sources | %/V | -0.0094 | -0.01055 | -0.0035 |
| fitted on |  | extracted | extracted | extracted |
| run |  | `make records` at 4d5ba1a | `make records` at 4d5ba1a | `make records` at 4d5ba1a |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

The model bench then compares the model with the whole circuit at the same corner, swept over the supply in both ranges. The temperature error is taken at a temperature that the fit did not use. The noise is an estimate from .noise, integrated from 0.1 Hz to 100 kHz, because the devices of ngspice are silent in transient. Each figure is the worst over the six outputs, from `make results` at 4d5ba1a.

| Figure | tt | ss_cold | ff_hot (3.6 V) \* | Bench, figure |
|---|---|---|---|---|
| Current error, fast range (%) | 0.01079 | 0.0411 | 0.0271 | model, error_pct |
| Current error, sleep range (%) | 0.04995 | 0.05483 | 0.08342 | model, error_pct |
| Line sensitivity error, fast range (%/V) | 0.01221 | 0.01964 | 0.01917 | model, sens_error_pct_per_v |
| Line sensitivity error, sleep range (%/V) | 0.01688 | 0.002596 | 0.01423 | model, sens_error_pct_per_v |
| Temperature of the check (C) | 57 | -10 | 55 | model |
| Current error at the check temperature, both ranges (%) | 0.03418 | 0.04596 | 0.04917 | model, temp_error_pct |
| Noise estimate, fast range (nA rms) | 1.364 | 1.347 | 1.344 | model, noise_na_rms |
| Noise estimate, sleep range (nA rms) | 0.1564 | 0.1545 | 0.1538 | model, noise_na_rms |

\* At ff_hot (3.6 V) the devices see more than 3.3 V, the highest drain-source voltage of sg13_hv that the kit's model file states.

## Layout

![pohsib_core layout](pohsib_core_layout.png)

The drawn cell pohsib_core holds the loop, the compensation branch, the start-up injector and the distribution array. bias_enable stays a schematic outside it.

## Records

Records too long for CI are made with the model and are kept in [Long records from the model](records.md). They include the charge error of a duty-cycled output against the EN period and duty, for the sinks and the sources apart, from the lost time of the enable runs.
