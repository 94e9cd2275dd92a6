Crossing corners
================

The locked corners pair the slow MOS with the cold, low supply and the slow passives
(ss_cold), and the fast MOS with the hot, high supply and the fast passives (ff_hot).
The ranges of the specification also allow the combinations in between, and three of
them are simulated once before the corners are taken as closed (POHSIB architecture,
section Crossings). The stand-in bench of every block runs at each of them: enable for
bias_loop and bias_startup, line for bias_comp, match for bias_array and supply for
bias_enable, together with the loop-gain bench of the core and the switch bench, which
holds the output-enable budgets of the design.

=====================  =======  =======  ========  ===========
Corner                 Process  VDD (V)  Temp (C)  res/cap/hbt
=====================  =======  =======  ========  ===========
ff_hot_low             ff       2.7      85        bcs/bcs/bcs
ss_cold_fast_passives  ss       2.7      -40       bcs/bcs/bcs
ff_hot_slow_passives   ff       3.6      85        wcs/wcs/wcs
=====================  =======  =======  ========  ===========

Configuration and run
---------------------

The configuration crossings/pohsib_crossings.toml includes signoff/pohsib.toml, so the
circuit, the benches, the simulator options and the locked rows are exactly those of
sign-off, and it adds the three corners under a name of its own. It lies outside
signoff/, so CI never runs it. The runs are made by::

   make crossings

which calls ``signoff sim crossings/pohsib_crossings.toml BENCH --corner NAME
--samples 0`` for each bench and corner, four at a time, with the logs and run folders in
build/crossings/. ``--samples 0`` leaves out the mismatch rows, which are held at tt
alone. The whole set of 21 runs takes about 12 minutes on 4 cores, the trim bench alone about 4 minutes a crossing.

The table is then written to build/crossings/table.rst by ``python3 -m
pohsib.crossings``. It reads the figures that each run printed (post.log of a deck,
command.log of the loop-gain bench) and judges the worst of them against the locked row.
A lone maximum is judged on the magnitude of a negative figure, and a row with both
bounds takes the figure nearest to either bound. A row that the specification limits to
named corners is held at a crossing with the same supply and temperature, so idd_off is
held at ff_hot_slow_passives alone and overhead and iout_typ at no crossing. Their
figures are still printed. A run that exits with an error, leaves no figure log, prints
a garbled figure, or does not print a row's figure counts as a miss, and so does a held
row that signoff itself reports as missed or not measured. The target then exits
non-zero.

Note that ``signoff sim --corner`` judges every row at the named corner, also those held
at tt or ff_hot alone. It therefore exits 1 for match at ss_cold_fast_passives and
ff_hot_slow_passives (iout_typ) and for supply at ss_cold_fast_passives, where the
powered-down current of 0.10 pA looks to signoff like a figure that lacks its unit
prefix. The table script accepts exit status 1 only when the log names a missed row.

Results
-------

The table below is from ``make crossings`` at commit 9d8a7af. The whole macro is simulated
from its extracted layout, as in sign-off. Each cell gives
the worst figure and whether it meets the row.

=================  =========================  =============  ====  ===============  =====================  ====================
Row                Figure                     Limit          Unit  ff_hot_low       ss_cold_fast_passives  ff_hot_slow_passives
=================  =========================  =============  ====  ===============  =====================  ====================
line_fast          line.sens_pct_per_v        at most 1      %/V   0.07265 met      0.08145 met            0.08304 met
settle_fast        enable.settle_fast_us      at most 5      us    2.719 met        1.949 met              3.046 met
settle_sleep       enable.settle_sleep_us     at most 50     us    2.999 met        2.062 met              3.393 met
enable_started     enable.iout_min_pct        at least 50    %     93.1 met         129.8 met              74.02 met
loop_gain          loopgain.gain              at most 1            0.1125 met       0.06886 met            0.1096 met
phase_margin       loopgain.phase_margin_deg  at least 45    deg   70.47 met        67.25 met              72.64 met
ratio              match.ratio                9.7 to 10.3          9.994 met        9.994 met              9.993 met
iout_typ           match.iout_fast_ua         4.5 to 5.5     uA    4.655 not held   6.499 not held         3.701 not held
iout_corners       match.iout_fast_ua         2.5 to 7.5     uA    4.655 met        6.499 met              3.701 met
iout_disabled      match.iout_disabled_na     at most 50     nA    0.6739 met       0.3884 met             0.686 met
overhead           supply.overhead_ua         at most 40     uA    16.45 not held   22.94 not held         13.6 not held
idd_off            supply.idd_off_na          at most 20     nA    0.9469 not held  -7.29e-05 not held     1.366 met
oe_isolation       match.enabled_shift_pct    at most 1      %     0.003327 met     0.001663 met           0.02374 met
line_flat          line.sens_pct_per_v        at most 0.12   %/V   0.07265 met      0.08145 met            0.08304 met
oe_kick            switch.oe_dip_pct          at most 10     %     4.254 met        3.552 met              10.85 missed
oe_recovery        switch.oe_recovery_us      at most 0.5    us    0.3301 met       0.1098 met             0.7401 missed
enable_peak_fast   enable.peak_fast_pct       at most 130    %     100 met          100 met                100 met
enable_peak_sleep  enable.peak_sleep_pct      at most 130    %     100 met          102.9 met              108.2 met
trim_error         trim.mean_error_pct        at most 1      %     0.03182 met      0.1829 met             0.05131 met
trim_step          trim.step_max_pct          at most 0.75   %     0.7325 met       0.7395 met             0.7288 met
trim_monotonic     trim.step_min_pct          at least 0.01  %     0.201 met        0.2177 met             0.179 met
trim_margin        trim.code_margin           at least 4           59 met           18 met                 26 met
trim_line          trim.line_end_pct_per_v    at most 1      %/V   0.1279 met       0.1295 met             0.1397 met
trim_line_typ      trim.line_end_pct_per_v    at most 0.3    %/V   0.1279 not held  0.1295 not held        0.1397 not held
=================  =========================  =============  ====  ===============  =====================  ====================

Every block runs and every row of the specification is met at the three crossings, so
none of them is added to the sign-off configuration. Two of the design's own rows are
missed at ff_hot_slow_passives, the crossing with the smallest current: when SNK0 is
enabled again the other sinks move by 10.9 % against a budget of 10 %, and after SNK0 is
disabled they take 0.74 us to come back within 1 % against 0.5 us. The sinks hang on
NGD, about 6.9 pF, which the MND units restore, and there each output carries 3.7 uA in
place of 5.0 uA, so NGD is restored more slowly; this cause is read from the circuit and
not yet tried by a run. The enable settling there is 3.05 us in the fast range and
3.39 us in the sleep range, and 2.72 and 3.00 us at ff_hot_low, past the design's budget
of 2.5 us, though far inside the specification's 5 and 50 us; the trim's 0.5 pF on PG
added about 0.17 us to each. These misses stand in signoff/pending (oe-kick-crossing and
enable-settle-budget).

The trim brings the mean of the six outputs within 0.18 % of 5.0 uA at every crossing,
from untrimmed means of 5.10 uA (ff_hot_low, code 4), 6.12 uA (ss_cold_fast_passives,
code 45) and 4.08 uA (ff_hot_slow_passives, code -38) at 27 C and 3.3 V, at least 18 codes
from either end. The largest step is 0.740 % and the smallest 0.179 %, and the end codes
keep the line sensitivity at 0.140 %/V or less. Code 63 reaches 0.7609 of the default at
ff_hot_slow_passives, just short of the range budget of 0.76, which stands in
signoff/pending (trim-range-end).

The crossings bound the output current. The core current is VGS(MN1)/R less the sense
current, and here R sits at the end opposite to the MOS. The fast-range output spans
3.70 to 6.50 uA over the crossings, against 4.65 to 5.23 uA over tt, ss_cold and ff_hot
on the extracted macro (``make results`` at commit 3362b7d, the same circuit). The margin of iout_corners
is therefore 1.00 uA at the top (ss_cold_fast_passives) and 1.20 uA at the bottom
(ff_hot_slow_passives), and the smallest started output of the enable bench (74.0 % of
nominal) is also found at ff_hot_slow_passives. The line sensitivity, the loop gain and
the phase margin move little from the locked corners.

The SG13G2 MOS corner library states 3.3 V as the maximum drain-source voltage of
sg13_hv (section High Voltage (hv) MOS Transistors). Every figure of
ff_hot_slow_passives is taken at 3.6 V, and the line sweep reaches 3.6 V at every
crossing, so these figures rest on the model above the voltage that it states.

What was not run
----------------

Only the seven benches above were run at the crossings. The ramp, ripple and model benches
and the mismatch samples were not. An earlier run at commit 939ddf7, on the schematics of
the five blocks, met every held row as well.
