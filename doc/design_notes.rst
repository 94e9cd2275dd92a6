Design notes
============

Each note records a failure met while the first-cut circuit was brought up, with its
cause and the fix. Runs are named by the bench and corner of ``signoff sim`` and by the
commit whose circuit they simulated.

Start-up injector held on at tt
-------------------------------

A plain ngspice run of an enable step at tt on the first-cut blocks (commit f9d82fe)
gave 13 uA on every output, and the start-up gate S stayed at 1.2 V. The pull-up of S, two
0.3/10 PMOS in series, delivered about 1.5 uA, and the 4/2 shut-off device at
NG = 0.79 V could not pull S below the injector's threshold. The first sense device
(1/2 um) also drew about 7 uA with PG pulled low, judged from NG and R with MN2 off,
which held NG up on its own.

The pull-up became four 0.3/10 devices in series (0.8 uA), the shut-off device 10/2,
and the sense device 0.3/1.2. S then sits at 26 mV in the running state.

Injector collapsed PG at ss_cold
--------------------------------

In the match bench at ss_cold, on the blocks as they stood before commit 02d5f8c, every
output delivered 36 uA. The injector, 1/1 over 1/1, pulled PG down to 0.34 V, below
NG = 0.34 V, so MN2 had no drain voltage, MN1 stayed off, X went to the rail, and the
shut-off device never turned on. The injector alone was running the mirror.

The series device of the injector became 0.5/10, which limits it to a few uA. PG then
stays above NG during start-up, and the core starts at all three corners (enable bench,
settle_fast_us at most 2.2 us).

Sense current nulled the sources only
-------------------------------------

With the sense device at 0.3/1.2 (about 1.9 uA at 0.6 %/V) the line bench at tt gave
0.012 %/V on the sources and 0.245 %/V on the sinks. The sinks carry the slope of the
three-device NMOS unit (about 0.29 %/V in a lone-device run) and that of MP3, so the
compensation must null the mean of the two polarities, not the sources alone. A
0.3/1 sense device (2.2 uA at 0.8 %/V) gives 0.096 %/V on the sources and 0.160 %/V on
the sinks at tt, and at most 0.17 %/V at ss_cold and ff_hot. R was shortened from 8 x 45
to 8 x 43 um of rppd to bring the fast-range current back to 5.07 uA.

Line sweep at the zero-current point
------------------------------------

The first line bench swept the supply with ``dc`` after its transient. The DC analysis
takes a PWL source at its value at t = 0, so EN was low and the sweep found the clamped
state (63 fA on every output). The bench's check of the sweep against the transient
refused it. EN now has a DC value at the rail and steps only in the transient.

Control pins behind the swept rail
----------------------------------

The control pins were first driven at the corner's supply while the line sweep raised
the rail. At ss_cold (2.7 V corner) EN then sat 0.9 V below VDD at the top of the sweep,
the PG clamp turned on, and the outputs fell by 31 %/V above 3.3 V. In the line and
ripple benches every control pin now follows the battery rail.

Time step too small in the sleep ramp
-------------------------------------

The sleep-range ramp, run with a 200 ns step cap, stopped with "timestep too small" at
the end of the supply ramp (ramp bench at tt, circuit of commit 02d5f8c). A 100 ns cap
runs it, at about 10 s.

On the extracted macro the same run stopped again at ss_cold, at 4.59 us into the ramp
(about 1.24 V) with trouble at node vdd (``signoff run signoff/pohsib.toml`` at commit
8f0a6c8). It stopped at the same time whether the fast ramp ran before it or not, and a
12 us run of the sleep ramp alone passed, so the failure follows the time steps that the
211 us window gives rather than the state the fast run leaves. A 50 ns cap runs it at
every corner, in about 65 s a run against 45 to 59 s before.

Disabled output current
-----------------------

The match bench reads about 3.6 nA from a disabled output at tt (``make table`` at
commit 2942099), 2 us after its enable falls. This is the subthreshold tail of the diode-connected load discharging its node
(about C n VT / t), not leakage of the drain switches, so the figure falls with the
length of the phase. It is well inside the 50 nA limit and is kept as measured.

Source drain switches
---------------------

The PMOS drain switches of the sources see the whole body effect, because their
n-well sits at VDD while their sources sit near 1.5 V. The two in series with the fast
group drop about 0.5 V at 4.5 uA (operating point at tt of the circuit of commit
02d5f8c), which still leaves the source units more than
1 V of drain-source voltage at 2.7 V.

Supply ripple through PG
------------------------

An AC run at tt on the line bench's operating point, with 1 V of AC on the rail, gave
7.8 %/V on the sinks and 5.1 %/V on the sources at 100 kHz, and 34 and 43 %/V at 1 MHz
(circuit of commit 939ddf7). VDD - PG moved by 15 mV per volt of rail at 100 kHz. The
0.5 pF wiring estimate of PG went to VSS and worked against the 1/gm of MP1, so PG lagged
the rail and every PMOS on it saw the ripple as gate drive.

PG is now routed over the n-well, so its wiring estimate goes to VDD. In the same AC run
the sources fell to 0.29 %/V at 100 kHz and 2.4 %/V at 1 MHz. The sinks were then left
with the charging current of their own 0.2 pF pin estimate, because a sink pin follows
the rail about 1 V below it. The sink pins are routed over the n-well too, which brought
the sinks to 0.60 %/V at 100 kHz. The ripple bench at tt (commit f433733) gives at most
0.059 % at 100 kHz, 0.015 % at 10 kHz and 0.27 % at 1 MHz for 100 mV peak to peak, where
it gave 0.78 % and 4.4 % before. The loop's small-signal circuit is unchanged, because
VDD is an AC ground for it (loopgain bench at tt, 69.6 degrees).

PG now also follows a rising rail, so after a 10 us supply ramp the outputs are already
within 1 % when the ramp ends (ramp bench, settling of 0 to 18 ns at every corner, where
it was 0.40 to 0.59 us). Such a figure looks to signoff like one printed without its
unit prefix, so the ramp bench lists its settling figures as printed in us.

Floating node in the injector
-----------------------------

The injector was a 1/1 device over a 0.5/10 series device, both gated by S. When S fell
after start-up, the node between them coupled down to -0.3 V and floated there through
power-down, because both devices were off (enable bench at ss_cold with a 10 ns step cap,
circuit of commit 939ddf7). With that cap the transient stopped with "timestep too
small" at S. A keeper on the node gated by NG held it while running, but NG's fall at
power-down pushed the node back to -0.3 V.

The injector is now one 0.5/10 device, so there is no inner node. It limits the
injected current as the series device did, S is pulled to within 20 mV of VSS as before,
and the start-up residual is 0.0004 nA at ff_hot (residual bench, schematic, commit
f433733). The enable bench at ss_cold settles within 2.0 us, as before.

Output spike at power-down
--------------------------

As EN fell, the sources rose to 130 % of their current for about 20 ns and the sinks to
106 % (enable step and fall at ss_cold, circuit of commit 939ddf7). Removing the NG clamp
changed nothing, so the order of the EN and ENB clamps was not the cause. The 1/0.4 PG
clamp raised PG to the rail within 50 ns, and the channel charge of the source units
left through their drains into the pins. The NGD clamp did the same to the sinks.

The PG clamp is now 0.3/4 and the NGD clamp 0.3/2. The spike is 104 % on the sources and
101 % on the sinks, and every output is below 50 nA within 0.4 us of the EN edge, where it
was 0.26 to 0.38 us.

Overshoot after an enable or a range step
-----------------------------------------

After an enable step the sources reach 152 % of their final current for about 200 ns at
ss_cold (peak_fast_pct, enable bench, commit f433733). The injector holds PG about 0.13 V
below its running value until NG has risen and the shut-off device pulls S down. A
weaker injector trades this for a slower start, so it is kept and printed for the
datasheet. A sleep-to-fast range step gives up to 229 % on the sources and 162 % on the
sinks at tt (range_peak_pct, switch bench). In the sleep range the drain buses of the
fast groups rest at the rail, and their charge enters the pins when the range switches
close. Holding them near the pin voltage would draw current in the sleep range, so this
too is printed and not changed.

Both peaks grew once the estimated pin loads left the schematic, because a pin now has
only its own wiring of about 15 fF. The enable peak is at most 200 % and the range-step
peak 575 to 1372 % on the extracted core (``make results`` at commit cea203f and ``make
table`` at commit 825a714). The charge is that of the fast group's bus, some tens of fC,
and a pin with the wiring of its user sees a lower and longer peak.

Neighbouring drain buses on the extracted core
----------------------------------------------

The first drawn core ran the drain buses of all six outputs on adjacent Metal2 tracks,
and buses of different outputs coupled by 9 to 15 fF. A disabled group's bus rests at a
rail, so re-enabling an output swung its bus by about 2 V and kicked the bus of its
neighbour, a high-impedance node. In the switch bench at tt on the extraction (commit
2344071) re-enabling SRC1 took SRC0 from 10 % to 305 % of its current, and re-enabling
SNK0 took SNK1 down to 43 %. A 1 pF capacitor from PG to VDD changed nothing, and twice
the track pitch only reached 33 % and 65 %.

Grounded shield tracks now separate the buses of different outputs, and on the switch
side each output's pin and enable tracks sit between shields. The coupling between
outputs is 1.5 fF or less, SRC0 stays within 75 to 111 % and SNK1 within 93 to 112 %
(switch bench at tt on the extraction, commit 8b51272), which is what the schematic
shows for the sinks. The core grew from 61.3 to 64.8 um in height.

Parallel layout runs in the fault copies
----------------------------------------

The first CI run of the drawn core (commit 424e2e1) failed in the faults group, because
the two circuit faults redraw the layout in their own copies at the same time, and the
kit's PCell library writes its preprocessed via_stack code to one fixed file name in the
temporary folder. One run removed the file while the other was reading it. Every layout
run now sets TMPDIR to a folder in its own build tree.

Unit slope from a drain sweep at a fixed supply
-----------------------------------------------

The first model bench took each output's own slope from a sweep of the pin voltage at
3.3 V. Its model gave the sinks 0.25 %/V where the loaded circuit gives 0.16 %/V, and
the sources -0.06 %/V where the circuit gives -0.10 %/V (model bench at tt on the
extraction of the circuit of commit ba31305). Along such a sweep the pin moves
against the fixed gate rail of its drain switch, so the switch's overdrive swept with
it. In use the pin stays about 1.0 V from the other rail while the supply moves, so the
switch sees a constant overdrive. Plain ngspice runs of the bench's core deck with ideal
loads showed it (tt, extraction of the same circuit): the sources kept -0.099 %/V with
their pins at a fixed voltage below the rail and gave -0.096 %/V with their pins at
1.0 V, against the +0.03 %/V that the pin sweep predicted.

The unit run now holds each pin 1.0 V from the other rail, as a diode load does, and
sweeps the supply in the sleep range, so the unit's drain voltage moves exactly as it
does in use. Its slope less the core run's is the output's own slope. The model's line
sensitivity is then within 0.02 %/V of the loaded circuit at every corner (model bench,
commit a4492e9).

Noise run without an AC input
-----------------------------

The first .noise run named the battery source as its input, which has no AC value.
ngspice warned, left the analysis without an input and aborted the first run with "Too
many iterations without convergence" and the later ones with "ac input not found". The
bench now adds a source of its own with an AC value of 1 that nothing else uses, since
only the output noise is read. Each .noise run adds two plots, so the bench selects the
spectrum plot of each run by its number before it writes it out.

Output-enable kick
------------------

When one output enable stepped, the other outputs moved by 25.2 % at tt and 27.1 % at
ff_hot and took 0.73 us to return within 1 % (switch bench on the extraction of commit
c3e53d2). The switched group's units go from saturation to the triode region as their
bus falls to the rail, so their channel charge grows by about a third of their gate
oxide times their overdrive, and that charge is taken from NGD (sinks) or PG (sources).
On the schematic, which has no wiring on the lines, the same step gave 74 %.

Two parts were found in plain ngspice runs of a shortened switch deck on that
extraction. The level kick is the charge itself, about 220 fC on NGD for ten sink units.
The source kick was mostly an edge: a re-enabled source bus fell from VDD to its pin in
about 1 ns, PG followed by 32 mV in the same nanosecond, and the other source lost 25 %
for a few ns through its own units' gate-drain charge, although a lower PG raises its
current in steady state.

A first capacitor, driven at full speed by the complement of the fast group's switches,
cut the level kick but left 16 % on the sinks and the source edge untouched, because
it put its charge in at the edge while the units take theirs as the bus moves. Shaping
both edges with ideal resistors to about 50 ns brought every kick to 5 to 8 %. Long
0.3/10 devices in place of the resistors gave the same figures, but 39 of them would
have taken the core to about 0.036 mm2.

The edges are now paced by copies of the bias current. Each sink switch has a driver
whose pull-up is starved by a 1/1 PMOS on PG, the source complements have their
pull-downs starved by a 0.3/2.5 NMOS on NGD, and a slow copy of RANGE drives the sink
range switches. The NAND of each sink's fast-group switch gates drives 55 fF of MIM into
NGD, and the AND of each source's drives 18 fF into PG, both through starved devices of
their own, so that for control edges of about 10 ns or slower the cancelling charge
arrives as the bus moves. Since the units' discharge and these edges follow the same
bias current, the timing holds over the corners. The fast group's capacitor is sized for
all ten units, so in the sleep range, where only the sleep unit switches, nothing is
cancelled and the kick stays as small as one unit makes it. The largest kick is 6.4 % at
tt, 5.2 % at ss_cold and 6.6 % at ff_hot, back within 1 % in 0.24, 0.22 and 0.20 us
(switch bench on the extraction of commit 31d18f9).

Starved nodes in power-down
---------------------------

The first starved drivers floated while EN was low, because PG is clamped to VDD and NGD
to VSS then. In the sleep range each sink's NAND output sat low through power-down and
rose as PG came down at the next EN rise, which put 220 fC into NGD, and the sinks
reached 471 to 544 % of their current after the enable step (enable bench at tt on the
extraction of commit 16f94b4). Every starved device now has a minimum-size bypass that
conducts while EN is low, so every driver and gate holds its logic level in power-down
and nothing switches at the EN rise. The peak after an enable step is now 107 % at most
(enable bench at the three corners on the extraction of commit 277f9e4).

Coupling between the sink drivers
---------------------------------

With the drivers drawn, disabling SNK0 took 40 % from SNK1 for about 5 ns at tt (switch
bench on the extraction of commit 961753d). SNK0's driver output fell in 0.6 ns and
coupled 0.17 V into SNK1's driver output through 2.9 fF of parallel tracks. A sink
switch has only about 1 V of gate drive, because its source sits 1 V below VDD, so that
dip nearly turned it off, and its starved pull-up needed 15 ns to restore it. Moving
the cancellation capacitors from over the bus tracks to over the NMOS drivers left the
dip where it was. The pull-down of each driver is now a 0.3/4 device, the starved
pull-up delivers about 5 uA, and grounded shield tracks lie between the driver tracks of
different sinks. A plain ngspice run of the extraction of commit 961753d with the first
two changes gave 4.5 % at tt, and the switch bench with all three gives 6.4 % (commit
31d18f9).

Enable peak from the injector
-----------------------------

After an EN step the sources reached 193 % of their final current at tt on the
schematic and 199.6 % on the extraction, for about 0.1 us (enable bench, commit c3e53d2).
The injector sank up to 13.6 uA from PG into VSS, which added to the loop's own current
in MP1, so PG fell 0.2 V below its running value before NG rose and the shut-off device
pulled S down. The injector now returns its current into NG, where it takes the place
of MN2's current in R, so the mirror carries no more than the loop's own current and PG
stays above its running value. The injected current also raises NG at once, so the
shut-off device ends the injection as soon as it begins to regulate. A 4/2 shut-off
device at ff_hot left S at 1.8 V and the core running on the injector, so it stays
10/2. The peak is 100 % at tt, ss_cold, ff_hot and ff_hot_low on the schematic (commit
e833c38). The sinks settle up to 0.18 us later, because the dip of PG had been charging
NGD through MP3.

Pull-up stack kicked above the rail
-----------------------------------

Repeated EN steps at ss_cold with wcs passives stopped the schematic run with "timestep
too small", at the fourth rise with 2 us steps and at the second with 10 us on-times
every 100 us (node xcore.xstartup.s, commit ff7236e). All four pull-up devices of S had
their gates on ENB. In power-down their middle nodes floated, each rise of ENB coupled
them to 3.4 V, 0.7 V above VDD, where they stayed on the n-well junctions, and the next
fall of ENB switched the channels on from that state. Only the device next to S is
switched now, and the other three have their gates on VSS, so the middle nodes sit at
VDD through power-down. The enable bench's five EN pulses and the 100 us case run
through at every corner on the schematic, as do the 30 mismatch samples of the match
bench at tt (commit e833c38).

Sink slope of MP3
-----------------

MP3's drain sat on NGD, so its VSD moved one for one with the rail, and its
channel-length slope, about +0.11 %/V against the diode MP1 at tt, reached the sinks
alone. The line bench gave +0.160 %/V on the sinks and -0.096 %/V on the sources (tt,
schematic, commit ff7236e). A cascode XMC now holds MP3's drain at a fixed depth below
VDD. Its gate VB is set by a 0.3/30 PMOS diode (three 0.3/10 in series) at 0.2 uA, drawn
by a 2/4 NMOS on NG, so VB follows VDD. MP3's own slope fell to about 0.01 %/V in plain
ngspice sweeps of the device currents, the sense device became 0.3/1.05 and R 8 x 44 um,
and the worst output is 0.090 %/V over the three corners (line bench, schematic, commit
5f04c9a).

A 10/0.5 cascode with its gate on PG was tried first. It left MP3 0.385 V of VSD, below
its 0.39 V saturation voltage, and the sinks stayed at +0.154 %/V (plain ngspice sweep
at tt on the circuit of ff7236e with the cascode added). A 1/1 bias sink on NG moved the
bias current by 14 %/V, so VDD - VB changed by 86 mV over the sweep and MP3 kept a
quarter of its slope. The 2/4 sink moves by 3 %/V, which leaves 15 mV.

Cascode branch in power-down
----------------------------

With no clamp, VB rested near the rail in power-down, and XMC waited until NG had come
up and pulled VB down, so settle_fast grew from 1.78 to 1.99 us at tt (enable bench,
schematic, circuit of 5799a53). VB is now clamped to VSS in power-down and a 1/2 NMOS
switch opens the diode's path to VB. A PMOS switch at the diode's top gave 1.79 nA of
idd_off at ff_hot, where the NMOS switch at its drain gives 0.56 nA (supply bench,
schematic, commit 5f04c9a).

NC, between MP3 and XMC, floated in power-down. One mismatch sample of the match bench
at ss_cold then took more than 12 CPU minutes against about 1.5 for the others, with
every matrix factorization of the first 0.9 us twelve times as slow (circuit of 5799a53).
NC is now clamped to VSS in power-down as well, and the first ten samples at ss_cold
take 90 to 110 s each (commit 5f04c9a).

Sense-length fault
------------------

Once MP3's slope was removed, a sense device that is too long could no longer take the
outputs past 0.3 %/V at tt: 0.3/2 in place of 0.3/1.05 gives 0.23 %/V. The planted
model fault now draws the sense device too short, 0.3/0.7, and the model then predicts
0.537 %/V at tt while it still agrees with the transistors within 0.018 %/V (model bench
at tt, schematic, commit 9370312 with the patch applied).

Power-down point of the cascode bias
------------------------------------

The cascode's bias diode was first switched off in power-down by an NMOS at its drain,
with VB clamped to VSS, so the diode stack stood fully on from VDD to an open switch. The
power-down operating point at the start of some extracted decks then did not converge:
the loop-gain bench at tt stopped with "timestep too small" at node VB (make results at
commit bd4fbab), and the model bench at ff_hot the same way with the switch at 1/2 in
place of 1/0.45. Each change to the switch only moved the failure to another deck, and a
PMOS switch at the top of the diode left the residual bench at tt unsolved on the
schematic. It also brought back a peak of 229 % on the sleep-range sources after an
enable step (enable bench at tt on the extraction of commit 2d8fa96), because the diode
pulled VB up at once and shut XMC off until NG had come up.

In power-down VB now rests at VDD through a 1/0.4 PMOS on EN, so the diode and XMC carry
nothing and every node of the branch sits at a rail, and NC is clamped to VSS. While the
injector runs, S holds VB at VSS through a 1/0.45 NMOS, so XMC conducts as soon as PG
falls, and once NG is up and S is low the diode sets VB. Every bench converges at the
three corners, the sleep peak is at most 104 %, and idd_off is 1.18 nA at ff_hot (enable,
loopgain and supply benches on the extraction, residual and enable benches on the
schematic, commit ae0bce7).

Slow runs at -40 C
------------------

The last CI run that landed took 1885 s on 8 cores, and ``make results`` at commit f072528
took 30 minutes. Every bench at ss_cold ran three to six times as long as at
tt on the extraction (ripple 861 s, model 534 s, loopgain 436 s, enable 367 s against 202,
199, 90 and 94 s at tt, eight runs at a time). ngspice's own statistics (rusage) for the
first 5 us of the ripple deck's 1 MHz run on that extraction put 72 of 98 s into factoring
the matrix at ss_cold, 71 of 134 s at tt with -40 C, 21 of 43 s at ss with 27 C and 3 of
22 s at tt, with 6306 to 8693 iterations. A 1 TOhm or 10 TOhm shunt on every node
brought the factoring back to 2 to 3 s and 100 TOhm did not, which points to pivots below
ngspice's least accepted pivot of 1e-13 in the cold runs, so that the solver orders the
matrix afresh again and again.

The least pivot is now 1e-17 (pivtol in the [spice] options of every configuration). No
shunt is added, so no node carries current that the circuit doesn't: the first 3 us of
the same run at ss_cold take 16 s with 2.3 s of factoring in place of 74 s with 52 s, at
the same timepoints and with output currents within 35 pA of the slow run's. The whole
ripple bench at ss_cold takes 144 s, against 861 s in ``make results`` with eight runs at
a time, and prints the same ripple, 0.175 % (signoff sim at ss_cold, commit f072528 with
the option). A shunt of 10 TOhm on every node had worked as well, but it added 0.21 nA to
idd_off at ff_hot (1.39 nA in place of 1.18 nA). ``make results`` at commit 4d5ba1a, with
the option, took 16 minutes in place of 30. Against the run before it, no figure of the
results table on the extraction moved by more than 0.2 % of itself; on the schematic the
output-enable kick at ss_cold moved from 16.63 to 16.85 %.

Trim range against the step budget
----------------------------------

The trim switches segments in parallel with MP1, so the code sets the diode linearly, while
the current follows g (D/10 + K) = 1 + K + mu ln g, with K the sense current over the loop
current (0.33) and mu the slope of MN1's VGS (0.069). With a least step of exactly 1/16 unit
the step at code -64 is 0.71 % and code 63 gives 0.761 of the default, which misses the
range budget of 0.76. The two budgets leave a window of about 3 % on the least step, and
the window hardly moves with the process at 27 C: codes -64, -63, 63 and 62 gave the same
factors within 0.1 % at tt, ss and ff (schematic, plain ngspice runs of the uncommitted
first cut described next).

A first cut built TRIM0 and TRIM1 from 0.5/10 devices and TRIM2 and TRIM3 from 1/10
stacks. A narrow device carries more than its width, 1.10 of half a unit at 0.5 um and
1.24 of 0.3 at 0.3 um (one-device runs at tt), so TRIM0 weighed 0.069 unit and the step at
code -64 was 0.77 %. The four low segments are now stacks of one device, 0.47/10, so that
they keep their binary ratios among themselves, and their width makes the least step
0.065 unit. The trim bench on the schematic at tt gives 0.735 % at most, 0.196 % at least
(the carry into TRIM4), and 0.7597 at code 63 (signoff sim at commit e2104d1).

Floating segment nodes in power-down
------------------------------------

With EN low, PG is clamped to VDD and every trim segment is off, so the segment drains and
the nodes inside the stacks sat between off devices. The power-down point of the line deck
at tt was not found (gmin and source stepping failed and the transient that ngspice falls
back on stopped with timestep too small), and where a point was found those nodes sat
anywhere from 0.4 to 3.3 V, so that the start-up after it stopped with timestep too small
at codes -64 and 63 at ff. A shunt of 100 TOhm on every node found the point but pulled
the same nodes towards VSS, and the start-up failed at tt instead. Every segment node now
has a 0.3/1 pull-up to VDD on EN: the power-down point is found by gmin stepping in every
deck that failed, as it is for the core without the trim, and the start-up runs at every
code tried at tt, ss and ff (plain ngspice runs of the line deck's circuit on the
schematic, uncommitted variants before commit 7626829, which holds the pull-ups).

Ports missing from the LEF
--------------------------

The first LEF that Magic wrote from the macro (uncommitted runs of the LEF script before
commit 7cf5fb2, which holds the fix) had every pin but VDD and VSS without DIRECTION or USE. Magic's
``port`` command acts on the first port whose pin shape lies under its cursor box. The
right edge's pins interleave, Metal2 for TRIM0 to TRIM5 and Metal3 for the crossing inputs,
and their shapes overlap in y, so the box at RANGE's text found TRIM5. Where the VDD pin
covered the whole strap, the box at every right-edge pin under the strap found VDD. The
macro's script now places each text at a point of its pin shape that no other pin shape
comes near, VDD and VSS have a 2 um pin at the left end of their straps, and the LEF
script stops when the box finds a port of another name or ``port class`` does not read
back what it set. A pin table with RANGE moved onto TRIM5's text stopped it, as it should.

The core's port texts, which sat 0.15 um inside the edge where the macro draws its own,
were moved 1 um in while the cause was sought. That was not the cause, but it keeps the
core's texts away from the box.

Singular matrix at the joins of R
---------------------------------

Some runs on the extracted macro printed "singular matrix: check node" on a net between
two strips of R and went on. The match bench at ff_hot (commit 56ab930, stopped once
the first 15 samples had their operating points) printed it in samples 2, 7 and 14, on
xdut.net_354_27_7, net_354_27_3 and net_354_27_11, and not in the nominal run or the
other twelve samples. The enable, line and ripple benches at ff_hot printed none. The warning comes from the first factorization of the operating point, and
gmin stepping then converges.

R extracts as drawn. The eight strips are eight rppd devices of 1/44 with VSS as body
terminal, and the seven joins carry 0.40 to 0.43 fF each. Magic also makes a net of every
strip's own body, which no device names. Each holds 6.6 to 7.9 fF to VSS, 0.53 fF to the
next body, 40 aF to each end of its strip, and up to 0.12 fF to NG and X, and signoff
ties it to ground through 1e15 Ohm as floating metal. The rppd model already holds the
body's capacitance to its body terminal (about 3.2 fF at each end of a 1/44 strip), so
these nets count it a second time on nodes that follow nothing. With them in the matrix
the factorization stops at a join. In sample 7 it stops at every least pivot from 1e-17
to 1e-12 and with none given, so the pivtol option is not the cause. With every body net
folded onto the two ends of its strip, half of each of its capacitances to each end, or
dropped, the operating point of each of the three samples and the whole runs of samples
2 and 7 printed no warning (plain ngspice runs of the same decks with the netlist so
edited, not committed).

The operating point that gmin stepping finds is the right one. In sample 2 every node
lies within 76 nV of the point found with the body nets dropped, and the whole match runs
of samples 2 and 7 with the body nets folded give every current, ratio and pair figure to
six digits, the disabled current within 0.003 % and the enabled shift within 5e-5 % of
the output current.

The body nets come from Magic's extraction of any rppd, not from how R or its joins are
drawn, so nothing in the layout, the schematic or the benches can remove them. The mend
belongs to signoff's extraction, which should put a resistor body's capacitance on the
device's ends or leave out the part that the model holds. Until then a singular matrix on
a join of R, followed by converged gmin stepping, is this one.

Supply ripple through the shields
---------------------------------

With 100 mV peak to peak on the supply at 1 MHz the sinks of the extracted macro moved by
1.26 to 1.28 % peak to peak at tt and the sources by 0.50 to 0.67 %, against 0.29 and
0.25 % on the schematic (ripple bench at commit 56ab930). A sink's pin and buses follow
VDD about 1 V below it, and the grounded shields beside them held about 60 fF of their
81 fF to VSS: with the shields left floating in a trial extraction the sinks kept 11 to 25
fF to VSS. The shields beside the sinks now sit on VDD and those beside the sources on
VSS, with a pair of narrow shields where the two meet, and that alone took the sinks to
0.49 % at tt.

Plain ngspice runs of the 1 MHz part of the deck with groups of the extraction's
capacitors removed then ranked what was left. Taking out NGD's 41 fF to the nets that
follow VDD halved the sinks' ripple, and taking out PG's 31 fF to the nets that follow VSS
took the sources from 0.62 to 0.39 %. NGD's track now lies below a VSS track, EN's strap
above ENB's, and the PG and NGD straps run on Metal5, NGD's under the sink pins' n-well and
PG's over the top rows, so that their risers stay short. The source tracks and pins run on
the substrate and the sink tracks and pins over the n-well, and a narrow VSS shield
separates QS0 from NC, which follows VDD and held 6.7 fF of QS0. That shield raised the
tracks above it by 0.22 um and the macro to 29854 um2. Note that NC's own capacitance to
VSS works against the sinks' other paths, because removing it in the trial runs raised
their ripple from 0.44 to 0.60 %.

At commit 875907a the 1 MHz ripple is 0.16 to 0.28 % on the sinks and 0.08 to 0.38 % on the
sources over tt, ss_cold and ff_hot, and 100 kHz fell to 0.04 % or less (signoff sim of
the ripple bench at each corner). The output-enable kick rose from 6.98 to 9.32 % at
ff_hot (switch bench), still within 10 %. The idle cancellation plates of the sinks still
rest at VDD, so the ripple with one sink off and in the sleep range misses its budget
(signoff/pending).
