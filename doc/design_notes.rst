.. ==============================================================================
.. design_notes.rst : design failures met on the way, with cause and fix
.. ==============================================================================

Design notes
============

Each note gives a failure that a simulation showed, its cause and the fix.
Figures are from the schematic at the typical corner unless a note says
otherwise.

1. Co-simulation dead after an operating point
----------------------------------------------

The module testbench first ran an ac analysis of the reference capacitors and
then the transient. The sequencer never left reset, and ngspice reported
"This VVP simulation has already run and can not be reused". Every analysis
starts the d_cosim instance, and Icarus can run only once per load. The ac
analysis was dropped. Each ac capacitance is now taken in the same transient,
from the quadrature part of the current that a 10 mV, 500 kHz sine drives
through a separate reference (``kurtau.measure.capacitance``).

2. Module run of 14 minutes
---------------------------

The first 72 us module run took 14 minutes of one core, against a budget of
2 minutes. The 32 MHz clock came from a pulse source through a kit buffer,
and each of its 4,600 edges cost the analog solver some fifteen time points.
The clock drives only the sequencer, which runs event-driven, so it is now an
event-driven clock (``d_osc``). The run takes 55 s, and the analog inputs of
the module still come through kit buffers with real edges.

3. Integrators railed during warm-up
------------------------------------

While clamp is high, each MOS reference couples only to ground, so the
selected integrator has no feedback capacitor. Its output sat at the rail for
5 us, and the step to vcm at clamp release pulled the reference's middle node
to -0.34 V, which then settled through 1.3 MOhm for 20 us. The middle node
read -250 mV at the start of the MOS count. A transmission gate now closes
each integrator to a follower while clamp is high, so o1 and o2 wait at vcm.
The middle node now reads within a few mV of vss over the first counted
cycle.

4. Amplitude set by an I R offset
---------------------------------

The first limiter biased its devices 150 mV below a replica drop by 2 uA
across a resistor, and let the replica stand at vcm. The amplitude was
157 mV at tt, 200 mV at ss_cold and 87 mV at ff_hot. The offset followed
1/(mu R) of the bias cell, and the limiter devices, whose sources dip below
vcm, saw less body bias than the replica. The replica now stands on a tap
10% below park, so at the knee a limiter device has the replica's own body
bias, and the tap is a resistor ratio of vcm. With the replica only 10 times
the limiter's width, the limiter conducted enough at zero amplitude to damp
the ring out at tt and ff_hot, so no count was valid. The replica is now 75
times the limiter's W/L. The amplitude at the start of the MOS count is now
174, 146 and 166 mV at tt, ss_cold and ff_hot.

5. Amplitude differed between the paths
---------------------------------------

With the replica's bank switch (232 Ohm) on the MIM path alone, the MIM
count ran at 11% less amplitude than the MOS count, because the switch's
phase lead lowers the ring's growth on that path. A copy of the switch now
sits in series with each MOS reference. The feedback capacitor of the
inverter is also 0.14 pF larger than its input capacitor, for 0.04 rad of lag
at 500 kHz, so the ring's growth is large against the terms that differ
between paths.

6. Inverter loop at 35 degrees
------------------------------

With 100 kOhm in and 100 kOhm of feedback, the capacitance on vg3 puts a pole
near 6 MHz in the inverter's feedback factor, and its loop had 32 to 43
degrees of margin. MIM capacitors across both resistor strings lift the
feedback factor, and the loop now has 95 degrees.

7. Amplitude spread under mismatch
----------------------------------

Ten mismatch samples at each corner put the amplitude at the start of the
MIM count between 101 and 172 mV, against the plan's 120 to 180 mV. The
samples with the lowest supply current had the highest amplitude, which
pointed at the bias cell. Its beta-multiplier core was built from 2/2 um
nfets and from copies made with m, which share one mismatch draw. The core
current moves by about 2 dVth / (Vgs1 - Vgs2), so it spread by some 7% (one
sigma), and with it the limiter's knee current and the OTAs' bandwidth,
which both move the amplitude. The core nfets are now 8/8 um, and every core
device is a separate instance. The OTA input pairs and the limiter devices
were enlarged or split in the same way. Over the samples of all three
corners the amplitude now spans 125 to 175 mV (note 9 gives the last step).

8. Co-simulation stopped by a time reversal
-------------------------------------------

Two of ten mismatch runs at tt with the first core printed "Error: time
reversal ... in Icarus Shim VPI", each at a clock edge during the 5 us slew of
the railed integrators (note 3). ngspice had rejected a time step after
Icarus had already run to that clock edge, and Icarus cannot step back. With
the integrators held at vcm through warm-up, none of the 116 module runs
kept in the build since then has shown it. It stays a hazard of d_cosim with
Icarus, because any fast edge that makes ngspice reject a step across an
event the logic has seen can stop a run.

9. OTA bandwidth short at ss_cold
---------------------------------

Measured on the core's own load, with the virtual ground held at ac ground,
the integrator OTA had 39.3 MHz of GBW at ss_cold against the 40 MHz that the
tracking budget assumes. Its Miller capacitor was cut from 23 x 23 um to
22.3 x 22.3 um (about 1.0 pF). The GBW is now 41.7 MHz at ss_cold, and the
lowest phase margin of an integrator loop went from 64.1 to 61.3 degrees.
The ring then had less lag and so less growth, and one ss_cold mismatch
sample fell to 117 mV at the start of the MIM count. The limiter's tap was
raised from 9% to 10% of park, which lifts the amplitude by about 8 mV at
every corner.

10. Ring damped at slow transistors with low-R passives
-------------------------------------------------------

At ss, 1.62 V and 0 C with low-R, low-C passives the ring decayed from its
kick through both counts, to 44 mV at the start of the MOS count and 17 mV at
the MIM count, and the integrator loops had 46.5 and 49.5 degrees
(``doc/records/crossings_3c4f8de.txt``). Each path gate to a virtual ground is
a phase lead of Rsw/R in its integrator, against 40 mrad of designed lag in
the inverter, and it is a pole with the virtual ground's capacitance in the
OTA's own loop. The gate's nfet sees only 0.72 V of drive there, and R is at
its low corner. The gates to vg1 and vg2 are now five times wider, and the
inverter's feedback capacitor is 0.28 pF larger than its input one, for
80 mrad of lag, so that the growth stays large against every term that moves
with the corner. The same crossing now starts the counts at 137 and 142 mV,
and its integrator loops have 59.8 and 59.5 degrees
(``doc/records/crossings.txt``).

11. Amplitude spread over corners and crossings
-----------------------------------------------

Before the fixes of note 10 the crossings started their counts at 17 to
206 mV (``doc/records/crossings_3c4f8de.txt``). Once the ring grew at every
crossing, exploratory runs of the analog module alone, which were not kept,
still gave 96 to 181 mV over the corners and crossings, against 150 mV +-20%.
Three causes were found. The limiter ran in
moderate inversion at the peaks, so the amplitude moved by some 60 mV for
each e-fold of growth. Its reference current came from the beta multiplier,
which goes as 1/R^2 while the loss that the limiter must supply goes as 1/R,
so the amplitude followed the resistor corner. The knee, within 0.15 V of the
supply at 1.62 V, left the pfet mirror that feeds it near triode, and with
drain-induced barrier lowering the replica got up to 40% less than its share
at the fs corner. The limiter devices are now eight times wider and the replica runs at
an eighth of the current, so the peaks stay in weak inversion (about 26 mV for
each e-fold). The reference is (vdd - Vgs)/R from a res_high_po in the bias
cell, and the pfet mirror is long. The hold resistor of each MOS reference is
twice as long, which halves the lag that only the MOS path carries. Over the
crossings the counts now start at 130 to 169 mV (``doc/records/crossings.txt``).

12. Park buffer margin lost to wider park gates
-----------------------------------------------

With the gates to park widened along with those to the virtual grounds, the
park buffer drove the parked elements' 2 x 3.4 pF with less series
resistance, and its loop fell to 53 degrees at ff_hot (stability testbench,
schematic). The gates to park only hold the parked element's plate, so they
keep their original size, and their 1.2 kOhm isolates the buffer again. The
buffer has at least 64 degrees at every corner and crossing.

13. Ring kicked before the limiter had its knee
-----------------------------------------------

The knee node carries some 3 pF of gates and was pulled to vss in power-down.
After release, the replica's 0.25 uA took 8 us to charge it, so the kick at
6 us found no limiter, and the ring overshot to about twice its amplitude. At
fs, 1.62 V and 0 C with high-R, high-C passives the amplitude 12 us after pd
was still 9.3% above its final value, against the 10% limit. The knee is now
held at vdd in power-down, and the replica pulls it down within 2 us. The
largest start-up error over the corners and crossings is now -1.8%
(``doc/records/crossings.txt``).

14. Path capacitance ratio of the drawn core at 0.95
----------------------------------------------------

The first drawn core gave a path capacitance ratio of 0.9499 on its extracted
netlist, against 0.95 to 1.05. Magic puts capm on a plane of its own, so it
does not screen metal 4 from metal 3, and it counted the top-plate contact of
each replica unit as 2.6 fF of coupling to the unit's own bottom plate, 185 fF
on each replica. The top plates are now contacted at the generator's minimum
width (ccov 7) and joined by strips of that width, which leaves 0.8 fF a unit.
The ratio is 0.986 (``signoff run signoff/kurtau_core.toml``). The rest is in
parallel with the replica, as it will be on every unit of the bank, and the
nominal counts take it in.

15. Slips of the layout script
------------------------------

DRC found the generators' unconnected gate pads below the metal 1 minimum area
and a 0.05 um gap between the metal of neighbouring guard rings in the
reference row. Each device now gets a metal 1 bar over those pads, and a metal
1 rail runs along the row's shared ring. LVS found a hold resistor open,
because Magic writes no via2 or via3 cut whose edges fall off the 10 nm grid,
so every via centre is snapped to it. It also found ports missing where a
label sat on metal that existed only inside a generator cell, so each label
now stands on a square of metal in the top cell. A Tcl procedure named
``port`` had replaced Magic's own command and lost every port, and is now
named ``pinlabel``.

16. Open-loop gain read against a moving vcm
--------------------------------------------

The first model testbench held each virtual ground at ac ground with 1 F to
vcm, as the stability testbench did. The output's ac current then flowed
through the element and the 1 F into vcm, whose divider moved with it, so the
OTA's input admittance read -1.4 pF with a negative conductance near 500 kHz
and the gain-bandwidth read 55.3 MHz at tt. With the 1 F to ground the input
reads 0.25 pF and the gain-bandwidth 53.0 MHz. Both testbenches now return
the 1 F to ground, and the stability testbench's ``ota_gbw_mhz`` at tt went
from 55.3-55.6 to 52.3-54.6 MHz with it. The phase margins come from other
instances and moved by less than 0.01 degree.

17. Fitting the OTA's poles and zero
------------------------------------

A linear least-squares fit of A (1 + b1 s + b2 s^2) = a0 + a1 s was too badly
conditioned over four decades and returned complex or right-half-plane poles.
The fit is now made on log(A) by Levenberg-Marquardt, over 10 kHz (100 kHz
since note 33) to 20 MHz,
with the poles and zero held to a plausible range. Near the oscillation the
integrators' load puts a small doublet into the gain that two poles and a
zero cannot follow, so the fit misses 1/A by up to 3% there (9% for the
inverter). The ring's frequency moves by about 1/A times Yt/Yf (1.3%), so
that costs some 0.04%, and the model testbench fails if any fit misses by more
than 15%.


18. Bank measured by ac runs after the transient
------------------------------------------------

The separate bank of the module testbench was first measured by eight ac
analyses after the transient, with its code sources altered between them.
Each ac analysis starts the d_cosim instance again, which cannot run twice
(note 1), and ngspice then reports mismatched co-simulator input and output
counts on every run. signoff voids a run with such messages, so no module
figure came out. The bank now holds code 0 for the first 9 us of the
transient and then each bit alone for 9 us, and each capacitance comes from
the quadrature part of the current of the last 8 us of its state, as for the
reference and the replica. At tt on the schematic the bank at code 64 read
3.4129 pF this way and 3.4128 pF by ac analysis. Every plate sits at the
common mode whether its bit is on or off, so switching a bit disturbs little.

19. Nominal MIM count carried coupling that silicon does not have
-----------------------------------------------------------------

The 0.8 fF a unit left by note 14 was still metal 4 over capm, 54 fF on each
replica and 1.6% of the MIM path. The nominal counts took it in, so every
row in CI held, but a part on silicon would have read its MIM count 1.5% low
against MIM_NOM and chosen code 65 at tt. Scaling MIM_NOM for silicon instead
would have moved every lambda in CI by the same 1.5%, because CI simulates the
extraction. Each replica unit is now an instance of one generator cell whose
top contact is cut back to a single via3 pad at the plate's corner
(``mimunit`` in ``layout/draw.tcl``), and the plate and bottom lines run in
the gaps between units, with the columns 12 um apart. The excess computed
from the drawn geometry with the technology file's coefficients
(``tools/mim_excess.py``) fell from 0.847 to 0.120 fF a unit, 7.7 fF and 0.23%
on each replica. o1 couples 12.7 fF to its replica's plate (5.0 fF without the
excess), against 67 fF before. ``make nominal`` gave MIM_NOM 517.0, against
525.1 before (``doc/records/excess.txt``, ``doc/records/couplings.txt``).

20. Off-bit plates of the bank left where the solver stopped
------------------------------------------------------------

An off bit's plate reaches top only through its switch's drain junction and
the off channel, femtoamperes of leakage, so an operating point may leave it
anywhere within ngspice's current tolerance. With reltol tightened to 1e-6 the
bank bench found the plates at a third of top and C(0) at 23.8 fF instead of
32.1 fF. On the chip the same leakage holds the plates at top. The bank
testbench raises gmin to 1 nS, which ngspice puts across every junction, so
the plates sit within a millivolt of top and the bank moves by less than
0.01 fF. The module testbench holds every bit on at its operating point and
turns them off at 20 ns, so each off plate keeps the common mode on its own
charge for the rest of the run.

21. Tracking judged on the bank itself
--------------------------------------

The tracking rows took the bank at code M as M/64 of the separate replica,
which has no off bits, no wiring of its own and the same mismatch draw at
every code. They now take the separate extracted kurtau_bank of the module
testbench at the run's own code against the typical bank at code 64 with its
off bits (note 18). The bank's wiring and off-bit junctions do not follow the
MIM corner, so the error grew most where the capacitors are high. The table
gives the worst tracking error at each corner before (the scaled replica, core
of commit 38aca4f) and after (the extracted bank and the core with single-pad
units), both from ``signoff run signoff/kurtau.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, nominal devices
     - After, nominal devices
     - After, 10 mismatch samples
   * - tt
     - 0.000%
     - 0.000%
     - -0.015% to +0.008%
   * - ss_cold
     - +0.903%
     - +1.051%
     - +1.040% to +1.082%
   * - ff_hot
     - -0.527%
     - -0.529%
     - -0.546% to -0.522%
   * - ss_cold_low_rc
     - -0.758%
     - -0.691%
     - not run (no mismatch row there)

Before, the 30 mismatch samples ranged from -0.533% to +0.922%. The worst is
now +1.082% at ss_cold, within the 2% of the rows and below the 1.5% at which
a change of the design is to be reviewed again.

22. Model solved outside its measured band
------------------------------------------

Once the replica array lost its 54 fF of metal 4, the MIM path at
ss_cold_low_rc ran near 690 kHz, and the model's Newton solve stepped to
701.7 kHz, beyond the path admittances that its testbench measures from 300 to
700 kHz, so the model testbench stopped there. The core deck
(``benches/model_core.sp``) now measures eleven frequencies from 300 to
800 kHz. At ss_cold_low_rc the model's count ratio is then 0.17% from the
transistors' (``signoff sim signoff/kurtau.toml model --corner
ss_cold_low_rc``).

23. Plate buses beside the bottom-plate contacts
------------------------------------------------

At the replica's 10 um column pitch, a plate bus in the gap between two
columns of single-pad units stood 1.4 um from the generator's bottom-plate
contact strips on metal 4. The bank's bit 6 plate then coupled 21.1 fF to
bot, against 14.5 fF at 12 um, DRC failed on the bus spacing, and the core's
replica plates coupled 6.5 fF more to their own outputs. Both arrays now use
a 12 um column pitch, which keeps each bus 2.4 um from the strips, and the
core's cell stayed 343 um x 286 um.

24. Resistor bank's switch against its simulation time
------------------------------------------------------

The ring's resistors have no switch, so the switch's share of a resistor bank
leg enters the bank's error whole as it moves from tt. With a and b at the
common mode, a pfet_01v8_lvt segment with its n-well on b has 0.9 V of gate
drive at 1.62 V and 13.5 kOhm um of on-resistance at ss, 70 C, against
9.2 kOhm um at tt, while the unit falls to 8.9 kOhm at low R. Holding the
share at 0.3% there takes a segment of about 500/n um for a leg of n units,
so longer legs need less gate and more units.

The first bank had legs of two units, each behind its own four-finger
segment of 288 um. Its schematic ran the typical module testbench in 275 s
against 210 s without it, and Magic extracts every finger as a transistor, so
the drawn bank would have held 508. A res_high_po unit is itself a small
subcircuit of two voltage-dependent resistors and a parasitic, and costs
about as much in a time step as a transistor. The bank now has legs of four
units (41 kOhm, 643 Ohm at code 64), paired behind one-finger segments of
288 um (bit 0's leg behind 144 um), so it holds 508 units and 64
transistors, and the share is 0.26% at ss, 1.62 V, 70 C with low R (0.16%
at tt). Its schematic ran the same testbench in 316 s. All three times were
taken with other runs sharing the machine, so they compare with each other
only. The longer legs also halve the share that the unextracted resistance
of the a and b buses takes of the bank.

25. Switch share over 0.3% at a cold crossing
---------------------------------------------

The resistor bank testbench on the extracted bank with 288 um segments met
the 0.3% switch row at every CI corner and at ss, 1.62 V, 70 C with low R
(0.264%), but read 0.319% at sf, 1.62 V, 0 C with low R and 0.289% at
ss_cold_low_rc. With 0.9 V of gate drive the switch's threshold rises more
with cold than its mobility does, the unit's resistance falls with cold, and
the pfet_01v8_lvt is slower in the sf corner than in ss, so the worst switch
corner is cold, not the hot one that the budget named. The segments are now 320 um
(bit 0's 160 um), and the share is at most 0.287% over the eleven crossings
and 0.238% over the configuration's corners (``doc/records/rbank_crossings.txt``).
The cell grew 32 um in width.

26. Module runs slowed by the drawn resistor bank
-------------------------------------------------

With the extracted resistor bank in the module testbench, the typical module
run took 346 s (``make nominal``, with one sign-off run of the resistor bank
beside it), against 210 s for the same deck with the bank left out, taken
with other runs sharing the machine. The extracted bank adds 528 units, each
two voltage-dependent resistors and two capacitors, 2,192 wiring capacitors
and 83 transistors to every time step of the 72 us transient, while its DC
conductance is needed at eight code states alone. An operating point after
the transient would be cheaper, but it restarts the co-simulated sequencer
(note 18). The clean-clone CI run grew from 237 to 339 CPU-minutes and from
34 min 34 s to 57 min 0 s, with the resistor bank's own configuration
(DRC, LVS and extraction of 528 units, about 4 minutes) run after the others.
The time stands in ``signoff/pending`` against the specification's aim of 30
minutes.

27. OTA margins before drawing
------------------------------

The integrator OTA had 39.4 MHz of gain-bandwidth at ss_cold by the stability
testbench's direct reading and 57.9 degrees of phase margin at ss_cold_low_rc,
against 44 MHz and 60 degrees wanted before drawing. A smaller Miller
capacitor (21 um for 22.3 um) gave 44.2 MHz and cost 5 degrees (53.1), so
the loss was examined one pole at a time with the stability testbench at
ss_cold and ss_cold_low_rc. The table gives the integrators' worst phase
margin at ss_cold_low_rc and the direct reading at ss_cold, each against the
21 um capacitor with nothing else changed.

.. list-table::
   :header-rows: 1

   * - Change
     - Phase margin
     - Gain-bandwidth
   * - none (Rz 0.35 x 4.5, 21 um)
     - 53.1 deg
     - 44.2 MHz
   * - Rz 9 um or 13.5 um long
     - 39.6 or 15.0 deg
     - 44.2 MHz
   * - Rz 3 um or 2 um long
     - 48.0 or 42.8 deg
     - 44.2 MHz
   * - second stage 17% wider, 17% more current
     - 53.9 deg
     - 44.5 MHz
   * - mirror load l = 1.0 for 1.5
     - 56.3 deg
     - 43.8 MHz
   * - input pair l = 1 for 2
     - 52.9 deg
     - 49.2 MHz
   * - driver l = 0.5 for 0.6 (with Rz 3 um)
     - 51.0 deg (48.0)
     - 43.9 MHz

The zero resistor was already near its best and the second pole cost little,
so the excess phase came from the mirror pole, the input pair's gate
capacitance at the virtual ground, and the driver's gate at the first
stage's output. The OTA now has its input pair at l = 1, its mirror load at
l = 0.8, its driver at l = 0.5 and a 21.3 um capacitor, with no change of
current. On the schematic it reads 46.6 MHz directly and 47.0 MHz by the
model's fit at ss_cold, and its worst integrator margin is 62.4 degrees at
ss_cold_low_rc (70.3 at ff_hot, 73.8 at tt). The park buffer has 73.5 degrees
at ff_hot and the inverter more than 100 everywhere. With every analog block
drawn and extracted, the stability testbench reads 46.4 MHz at ss_cold and
62.3 degrees at worst (ss_cold_low_rc), and the park buffer 72.8 degrees at
ff_hot.

28. Logic current from its own activity
---------------------------------------

The flow's power report gave 130 uA with every input at OpenSTA's default
activity of 0.1. The flow bench now writes the routed netlist, runs the logic
testbench on it in Icarus with the kit's cell models, and dumps the ports and
cell pins of the sequencer from the first measurement's arming edge to VALID
(36.7 us). report_power reads that VCD, every one of the 2,100 pins is
annotated, and no pin is left to a default. The current is 133.1 uA, because
the clock tree and the registers, whose clock pins toggle every cycle in
either case, carry 97% of it. The rest of the testbench is not run on the
netlist: with the cell models' unit delays, its check of the outputs 1 ns
after a reset in mid-measurement reads the outputs before they change.

29. Comparator delay after extraction
-------------------------------------

The comparator's row holds its delay on the module's 150 mV, 500 kHz signal
within one 32 MHz clock period (31.25 ns). On the schematic the delay was 25
to 27 ns. The first layout, with one guard ring a device and every net on a
long channel between the two rows, read 32.9 to 35.1 ns, because drainp and
drainn carried 17 fF each and run at 10 uA. Moving the cross-coupled pair to
the axis and sharing tracks brought them to 15 fF and the delay to 31.9 to
34.3 ns. The third layout draws the loads and the input pair as shared
diffusion, three stacked rows with the pair's drains straight under their
loads, in 24.2 um x 18.9 um for 93.8 um x 21.8 um. drainp and drainn carry
8 fF, and the delay is 26.3 to 27.1 ns on the extracted netlist.

30. Module testbench's step
---------------------------

The module testbench limits the transient's step to 5 ns. With 20 ns the
typical run took 229 s against 313 s, with the same counts and code, but a
later typical run with every block drawn stopped 34 us in: ngspice rejected a
step after the co-simulated sequencer had moved on to its next clock edge
(XSPICE at 33.951 us, the sequencer at 33.953 us), and the Icarus shim ended
the run on the time reversal. No run with 5 ns has shown it, so the limit
stays at 5 ns and the time stands in the CI time row.

31. Common-mode ratio at the crossings
--------------------------------------

The drawn divider met its ratio row (0.553 to 0.559 of vdd) at the three
corners, but read 0.5521 at sf, 1.62 V, 0 C with low R and 0.5591 at ff,
1.98 V, 0 C with high R. The supply switch (w = 2, about 5.6 kOhm at tt) was
made up for by a top unit 12 um short, which holds only where the switch and
the units move together, and they follow different corners. The switch is
now four times wider (w = 8, still l = 0.5 for its leakage in power-down) and
the top unit 2.52 um short (l = 39.48), so the ratio is 0.55555 at tt and
0.5545 to 0.5561 over the eleven crossings.

32. Miller capacitor's top contact
----------------------------------

The first drawn OTA kept the generator's full metal 4 top contact over its
Miller capacitor, and extraction read 40.8 fF from out to zero (4.4% of Cc)
that silicon does not have, because capm lies between the plates and metal 4.
Its gain-bandwidth on the OTA's own testbench fell from 64.5 MHz (schematic)
to 62.0 MHz at ss_cold. The contact is now cut back to one pad at the plate's
south edge (``mimpad``, shared with the core's small capacitors), and zero
reaches it on metal 4 below the plate. The extracted OTA reads 64.2 MHz, and
on the core's load at ss_cold the stability testbench reads 46.4 MHz against
44.8 MHz with the full contact.

33. Inverter's OTA fit after the margins
----------------------------------------

With the shorter input pair and mirror load of note 27, the inverter OTA's
gain on its own load (5 uA of bias) holds a doublet between 10 and 300 kHz:
its phase stays near -15 to -20 degrees up to 100 kHz and reaches -66 degrees
at 300 kHz. Fitted from 10 kHz, two poles and a zero missed 1/A by 16.2% at
ff_hot and 17.0% at ss_cold_low_rc between 300 kHz and 1.2 MHz, and the model
testbench stopped on its 15% bound there. The fit now starts at 100 kHz, a
factor 3.8 to 5 below the oscillation, where the ring reads the gain. The
inverter's fit then misses by 9.4% and 9.8%, and the integrators' by 1.0% to
1.5% (1.5% to 1.7% from 10 kHz). The 15% bound is unchanged.

34. Module runs with every block extracted
------------------------------------------

In the clean-clone CI run of commit 5a5b71f, with eight module runs at once,
a module run took 673 s (tt) to 746 s (ss_cold_low_rc), against 396 s to 471 s
with the core and the banks alone. The schematic of each OTA has 37
instances, several with m=, which ngspice evaluates once; its extraction has
71 transistors, one a finger, because the mirror units, driver fingers and
dummies are each drawn and extracted as a device. The four OTAs, the
comparator (33) and the bias (71) add about 280 transistors and 290 wiring
capacitors to every time step. Fewer, wider units for the OTA's bias, tail and
sink mirror (w = 4 for w = 2, 18 fingers for 36) would keep the ratios and
take out about 70 transistors, and the extracted and model testbenches could
run the module deck without the two separate banks, but neither was tried.

35. Start-up probe on the drawn OTA
-----------------------------------

The start-up testbench read the bias current as the drain current of the
first integrator OTA's bias diode, a device inside the OTA. Once the OTA was
drawn and extracted flat, that device had no name, and the clean-clone CI run
of commit 5a5b71f stopped every start-up run on the missing vector. The
testbench now builds the module from its blocks with a 0 V source between the
bias cell's ibias_int1 and the OTA's ibias, a copy of the module netlist's
wiring. The current through that source rang from step to step under the
trapezoidal rule, by 17% at ss_cold, while the diode's current and every node
stayed flat, so the run integrates by the gear method. The bias then settles
in 1.23 us at ss_cold and 0.94 us at ff_hot, and the amplitude figures moved
by less than 0.2 mV.
