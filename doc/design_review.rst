Design review
=============

The plan was reviewed before any circuit was drawn up, by hand calculation from the
specification, the plan and the kit's model files. Each case below was shown to fail
the plan as first written, and the plan was changed for it. The last column names the
bench, row or run that now covers the case. Severity is serious where a binding row or
the start-up of the core was at stake.

A second reading of the revised plan added case S1. A review of the layout, crossings
and model plan added R12 to R17, and a review of the first circuit added C1 to C3. A
review of the plan for the work past the specification (cleaner dynamics, the production
trim and the whole macro) added T1 to T5, and a review of the plan for supply rejection at
the converter's switching frequency added P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A minimum-length sense PMOS on PG carries several unit currents with a steep
       drain slope, so the outputs fall by about 2 %/V and the core current drops out of
       its 10 % window.
     - The sense device is sized from the slope equation (0.3/1.05 um, about 2.05 uA at
       tt, since MP3 was cascoded) and R is sized for I1 plus Is.
     - line_fast and iout_typ, line bench at every corner
   * - R2
     - serious
     - Any start-up current left flowing through MP1 follows the supply steeply and adds
       directly to the line slope, and a short shut-off device never cuts off cleanly.
     - A long, wide shut-off device on NG, and an injector gated by S, which sits within
       30 mV of VSS once the loop runs, so the injector is held at VGS = 0 or below. The
       injector was first a stack with a series device, then one 0.5/10 device to VSS
       (case C2), and is now one 0.5/2 device that returns its current into NG.
     - line_fast, and startup_residual_na of the residual bench on the schematic
       (1.3e-7 pA at tt and 3.8e-5 pA at ff_hot, residual bench at commit ae0bce7)
   * - R3
     - serious
     - With the sink gate line on NG the positive path of the loop outruns the negative
       one above about 1 MHz, and the loop relaxes instead of settling. The loop-gain
       row alone cannot see it.
     - NG carries MN1 alone, the sinks hang on MND fed by MP3 from PG, and a MIM at X
       sets the dominant pole.
     - phase_margin and loop_gain, loopgain bench in fast, sleep and all outputs off
   * - R4
     - serious
     - A core that never starts leaves femtoamp outputs, whose 1 % band is met at once,
       and zero loop gain and overhead, which pass their max-only rows.
     - A final value under half nominal is reported as the whole window, the enable
       bench prints iout_min_pct, the loop-gain bench refuses an operating point more
       than 20 % from the running transient, and the supply bench prints the overhead
       only when every output runs.
     - enable_started, the planted dead-injector fault, and the measurement tests on a
       stuck waveform
   * - R5
     - serious
     - Range and enable switching at the unit gates shares the charge of clamped gates
       with the live line, so a range change restarts the loop and enabling one sink dips
       the others to about 30 %.
     - Unit gates stay on their lines while EN is high, and range and output enables
       switch the group drains.
     - switch bench (datasheet figures, no row)
   * - R6
     - serious
     - The sinks carry the slope of MP3 as well as their own, so one sense current cannot
       null both polarities.
     - The sense current nulls the mean slope, and the difference was budgeted. MP3 is
       now cascoded (case T5), so the sinks carry no slope of its own.
     - line_fast for each output, line_fast_typ, line_flat
   * - R7
     - serious
     - Two-minute bench runs and a fault that reruns 30 samples take CI to about
       40 minutes.
     - Short windows, one thread per run, mismatch runs of about 12 s (``make table`` at
       commit 2942099), and faults aimed at three-corner rows.
     - the bench time table in the README and the CI wall time
   * - R8
     - minor
     - The unit size came from a plain area law, which misses the unequal weights of a
       stacked unit and the fixed width spread.
     - The unit budget is 0.8 % with both terms, and W stays at 1 um or more.
     - ratio and mismatch sigma rows, 30 samples at tt
   * - R9
     - minor
     - The plan assumed that the core current falls with temperature, which strong
       inversion does not support.
     - The temperature behaviour is taken from the corner runs.
     - iout_corners (the model row follows with the model)
   * - R10
     - minor
     - The kit states 3.3 V as the highest drain-source voltage of sg13_hv, and devices
       see 3.6 V at ff_hot and in power-down.
     - The datasheet states it beside every 3.6 V figure.
     - datasheet (not written yet), idd_off at ff_hot
   * - R11
     - minor
     - A supply ramp charges PG through MP1 and starts the core without the injector,
       so the ramp does not test start-up.
     - The start-up test is the enable step on a clamped core.
     - enable_started and the planted dead-injector fault, which the enable bench
       catches at ss_cold
   * - S1
     - serious
     - Only one output enable was ever taken low, so an output whose switches follow
       another output's enable (SRC1 wired to OESRC0) passed every row.
     - The match bench takes each of the six output enables low in turn, in both ranges,
       prints every disabled current and the largest shift of the outputs that stay
       enabled.
     - iout_disabled, the project's row oe_isolation, and the planted crossed-enable
       fault
   * - R12
     - serious
     - A model compared at one supply point per corner cannot see its supply term, and a
       temperature term judged only where it was fitted extrapolates unchecked.
     - The model bench compares over the supply sweep in both ranges, prints the error of
       the model's line sensitivity, and checks temperature at a point that the fit did
       not use.
     - model_agreement, the project's rows model_slope and model_temperature, and the
       planted sense-length fault, which model_line_typ catches at tt
   * - R13
     - serious
     - Once the core is extracted, a fault patch to a drawn block's schematic changes
       nothing that is simulated, so the planted circuit faults go uncaught.
     - A circuit fault in a drawn block patches its schematic and the layout script's
       table together, so that LVS still matches and the extraction carries the slip.
     - the faults of signoff/pohsib.toml, run against the drawn macro, and the layout
       fault of signoff/pohsib_core.toml
   * - R14
     - serious
     - Probes through the top level (xdut.xcore.xloop.x) are not renamed for the
       extracted core, so nodesets miss and a device current disappears.
     - The fixture instantiates the whole macro as Xdut, whose extraction is flat, so that
       signoff renames xdut.xcore.xloop.x to xdut.xcore_xloop_x, and the command benches
       rename their probes the same way. The core's configuration keeps a fixture of its
       own with pohsib_core. The start-up residual comes from its own bench on the
       schematic, and the loop-gain bench finds MN2 and MP2 by their nets.
     - every bench on the extracted macro at three corners, tests/test_benches.py, which
       checks every probe and node set of the decks against the schematic and the macro's
       flat names, and the loop-gain tests on a schematic and an extracted stand-in
   * - R15
     - minor
     - A slip in the common-centroid order keeps every connection, and the kit's mismatch
       has no position term, so neither LVS nor a row can see it.
     - The layout fault is aimed at LVS or at a row read on the ports.
     - the planted layout fault
   * - R16
     - minor
     - The overhead budget left out the sense current and the start-up pull-up.
     - The budget is 19 uA with both terms, against the 40 uA limit.
     - overhead at tt
   * - R17
     - minor
     - The sink units' gate oxide alone spends the 6 pF budget of NGD, so wiring there
       eats into the settling time at ss_cold.
     - Oxide and wiring are budgeted apart, wiring at 0.5 pF or less, and NGD is routed
       away from the switched drain buses.
     - settle_fast at ss_cold on the extracted core, and the extracted wiring of NGD
   * - C1
     - serious
     - Supply ripple reached the outputs through the wiring capacitance of PG to VSS,
       0.8 % at 100 kHz and 4.4 % at 1 MHz for 100 mV on the rail at tt.
     - PG and the sink pins are routed over the n-well, so their wiring goes to the rail
       that they follow.
     - ripple bench at 10 kHz, 100 kHz and 1 MHz, and the stretch row ripple
   * - C2
     - minor
     - The node between the injector and its series device floated at -0.3 V after
       start-up, and with a 10 ns step cap the enable transient stopped at ss_cold.
     - The injector is one 0.5/10 device with no inner node.
     - enable bench at every corner, and the residual bench
   * - C3
     - minor
     - The outputs overshot with no row to hold them, 130 % on the sources as EN fell.
     - Weak PG and NGD clamps remove the power-down spike. The peaks after an enable
       and a range step are printed for the datasheet.
     - peak_fast_pct and peak_sleep_pct (enable bench), range_peak_pct (switch bench)
   * - T1
     - serious
     - With every TRIM pin low as the untrimmed default and each high pin adding a
       segment, the default is the highest current, so a part that reads low (4.951 uA at
       ss with wcs passives) cannot be raised, and a part at ff with wcs rppd stays
       18.6 % low.
     - The default code sits inside the range: a fixed diode of about 6 units and about 4
       units of segments on through the complements of their bits, for a range of 0.76 to
       1.32 or wider.
     - trim_margin (trim bench) at every corner, with the end-code factors range_low and
       range_high printed beside it
   * - T2
     - serious
     - One code serves six outputs whose systematic spread, own mismatch and a shared
       sink-against-source term put the worst of six about 0.6 % from the mean, so 1.5 %
       steps leave an output about 1.3 % off, and runs near the default code never show it.
     - The mean of the six outputs is trimmed within 1 %, the spread is left to the
       mismatch rows, the steps are 0.75 % or less (seven bits), and the trim search runs
       over the 30 mismatch samples.
     - trim_error at every corner and trim_error_mismatch in each of the 30 samples at tt,
       trim_step and trim_monotonic at every corner (trim bench)
   * - T3
     - serious
     - Capacitance added to PG or NGD cuts the output-enable kick as 1/C and stretches its
       recovery as C, so 5 % needs five times the line's charge, about 1.8 us back to 1 %,
       and on NGD enough charge to break enable settling.
     - The switched charge is cancelled at the switch, by capacitors driven from the
       complement of each fast group's switches, with the switch and cancellation edges
       paced by copies of the bias current.
     - oe_kick and oe_recovery (switch bench) at every corner on the extraction, and the
       enable settling figures
   * - T4
     - serious
     - Equal cells for every trim bit add about 7.6 pF to PG, 600 devices and 0.011 mm2,
       and a sweep of all 128 codes takes 26 minutes a corner.
     - A segmented code (whole units for the upper bits, narrow cells adding up to one
       unit for the lower), each bit measured alone, no sweep of every code.
     - the trim bench, which measures each bit alone and checks g(code) at every carry
       into the whole units (carry_error_pct); PG's capacitance from ``make wiring`` and
       the core's area from ``make layout``
   * - T5
     - minor
     - Halving the slope of MP3 leaves about 0.108 %/V on the ff_hot sinks and the ss_cold
       sources, before the transistors' excess over the model, and a trimmed part moves
       the sources' compensation further.
     - MP3 is cascoded from a bias that follows VDD, which removes its slope, and the
       sense device is resized for the new mean.
     - line_flat (line bench, 0.12 %/V at every corner on the extraction)
   * - P1
     - serious
     - A sink's pin and buses follow VDD about 1 V below it, so each fF from them to VSS
       draws 0.63 nA peak to peak at 1 MHz through the load, and the grounded shields
       beside the sinks explained most of their 1.04 to 1.30 %.
     - Each polarity's shields sit on the rail that its pins follow, and each output's
       nets hold 25 fF or less to the other rail, junctions included.
     - ripple_1m at every corner on the extraction (ripple bench), and the coupling table
       of ``make wiring``
   * - P2
     - serious
     - Only the fast range with every output on was run. An idle sink's cancellation plate
       rests at VDD and ties 55 fF of NGD to it, 220 fF in the sleep range.
     - The ripple bench runs the sleep range and the fast range with SNK0 and SRC0 off, to
       25 nA peak to peak; the idle plates are to be held on the rail of their line.
     - ripple_sleep_na and ripple_off_na (ripple bench); both budgets and the idle plates
       stand in signoff/pending
   * - P3
     - serious
     - A budget on a line's capacitance to the other rail alone misses its capacitance to
       X, the enable straps and the buses, and each fF from PG to a net that does not
       follow VDD costs the sources about 0.01 %.
     - PG holds 10 fF or less and NGD 30 fF or less to every net that does not follow its
       rail, in every mode.
     - the coupling table of ``make wiring``; PG's figure stands in signoff/pending
   * - P4
     - serious
     - A MIM from a line to its rail cannot reach 0.5 %, costs about 0.24 us of enable
       settling per pF on NGD and about 650 um2 a pF.
     - No MIM on the lines, and X is left alone.
     - settle_fast and settle_sleep (enable bench) and the macro's area
   * - P5
     - serious
     - The macro's wiring budgets named no rail, and 50 fF from PG to VSS is 0.5 % alone.
     - The macro's budgets are stated by rail (PG 5 fF, NGD 10 fF, each pin 10 fF).
     - the macro table of ``make wiring``
   * - K1
     - minor
     - Few-ns edges kick other outputs 14 to 33 % (switch deck, extraction of commit
       60f47ea); the bench ran only 10 ns edges.
     - README and datasheet name the drive: 10 ns through 1 kOhm.
     - oe_kick (switch bench)
