.. ============================================================================
.. design_notes.rst  Design failures met while building, with cause and fix
.. ============================================================================

====================
seatune design notes
====================

Each note gives a failure met while the first cut was built, its cause and the
fix taken. Figures come from schematic runs at tt (3.3 V, 27 C) unless a corner
is named. Block runs are scratch decks of one cell with ideal bias currents,
and bench runs are ``signoff sim signoff/seatune.toml BENCH --corner tt``.

1. CCII x offset of 82 mV
=========================

The first x stage put X 82 mV above Y in a block run. In the class-AB loop, X
sits at Y plus the PMOS follower's VSG less the NMOS output device's VGS, and
with equal overdrive budgets the PMOS VSG was about 95 mV larger. M1 and the
M4 pair were widened from 5 um to 8 um at L = 0.8 um, which brought the offset
to 2 mV in the same run.

2. z gain of 1.14 and 9.5 uA of z offset
========================================

The PMOS z mirrors ran at about 2.5 V of VSD against 0.8 V at their diodes,
so channel-length modulation gave a current gain of 1.14 and a standing
9.5 uA at z. That offset current moves X by Rx times its value. The z mirrors
went to L = 1 um with cascodes on the three outputs whose drains swing far from
their diodes' voltage, biased from two-diode stacks. The block run then gave a
z gain of 0.99 and 0.5 uA of offset.

3. Follower VDS mismatch
========================

The followers' drains sat on the rails while the output pair's drains sat on
diodes, so the two halves of the translinear loop saw different VDS. The
follower drains now sit on diodes of half the output diodes' size.

4. y-to-x gain of 0.94 in low-pass mode
=======================================

At the low-pass current the output pair's overdrive doubles, and M3 came
within 0.3 V of triode under its PMOS diode. The z diodes were widened to
40 um (PMOS) and 20 um (NMOS) to lower their gate voltages. The block run then
gave 0.962, which still missed the 0.97 that the plan asks of the x stage.
The low-pass gain at 100 kHz then read -0.33 dB at tt in the lp bench.
Notes 9 and 12 changed the stage again, and note 13 gives a as it stands.

5. B off by -3.3% at code 0
===========================

The B amplifier's common cascode was first biased from a quarter of Iset_B,
so its gate rose with the code and the output units' VDS moved from 0.78 V to
1.08 V. B was -3.3% at code 0 and +1.3% at code 7 in a block run. A ninth
unit on the input gate now feeds the cascode bias with one fixed Iu, and the
cascode was widened to 40 um, which gave -1.4% to +0.6% over the codes.

6. Transconductor gm 9% low
===========================

The TA's mirror outputs ran at 0.45 V of VSD against 0.88 V at the diodes, so
the gain-2 mirrors delivered less than twice the pair current and gm came to
0.49 mS against 0.54 mS. The cascode bias devices were made weaker
(1.8/2 um PMOS, 0.6/2 um NMOS) so that both mirror outputs sat within 0.1 V
of their diodes' voltage at tt, and the tl bench read 0.522 mS. That held at
tt only, and note 11 replaced these devices with matched stacks.

7. All-pass magnitude of +1.4 dB at 20 MHz
==========================================

With gm·Rx set to 1.95 at 100 kHz the all-pass magnitude rose from -0.15 dB
at 100 kHz to +1.4 dB at 20 MHz in the ap bench, because the loop's current
poles lift the response above the pole. gm·Rx at 1.73 gave -0.73 dB instead.
The all-pass state of Iset_Rx was lowered until the response was flat at tt.
It was set to two units of IGM/4, with the x-stage loop at 12/11 of Iset_Rx,
which gave gm·Rx of 1.80 in the tl bench and -0.20 to +0.11 dB in the ap
bench at tt in the first cut's run of ``signoff run signoff/seatune.toml``.
Notes 11 and 12 changed both states again.

8. Bench failures
=================

The job bench first asserted PD at time zero, and the operating point of the
powered-down macro failed with "timestep too small". The bench now starts
awake and holds PD high from 0.1 us to 1 us. The THD post command failed in
the shell on an unquoted column name. The idd bench printed its windows with
``meas``, whose lines carry "from= to=" text that the log reader refuses, so
the figures are printed with ``print``. The wake bench's ``alterparam`` to an
expression of vdd failed on reset, so O's start is a multiplier of vdd.

9. Low-pass gain and headroom at 3.0 V
======================================

In low-pass mode Iset_Rx is three times its all-pass value, and at ss_hot
the PMOS follower's source and the output pair came within a few tens of
millivolts of triode, which pulled the low-pass gain down. The follower
sources (MR5, MR6) were widened to 60 um, the z diodes to 60 um (PMOS) and
20 um (NMOS), and the x-stage loop was moved to shorter devices (PMOS
8.4/0.5 um, NMOS 4.2/1 um) to lower its gate voltages. The two Iset_Rx states
were set to two and six units of IGM/4. The lp_gain row then read -0.355 dB
at ss_hot, its worst corner, in the first cut's run of
``signoff run signoff/seatune.toml``.

10. Wake bench at ss_cold
=========================

The wake bench failed at ss_cold with "Transient op failed", because X and O
float in power-down and the operating point had no DC path to settle them.
A 1 TOhm shunt on every node (``.option rshunt=1e12``) lets the powered-down
point converge. ``signoff sim signoff/seatune.toml wake --corner C`` then gave
1.5 to 1.75 us at the five corners.

11. All-pass magnitude over corners and mismatch
================================================

The own rows ap_mag_hi_mc_corners and ap_mag_lo_mc_corners hold the 30
mismatch samples at every corner. The first cut missed both, at ff_hot
(+1.78 dB) and ss_cold (-1.93 dB), in ``signoff run signoff/seatune.toml``.
Four causes were found in scratch decks built from that run's folders.

- The TA's cascode gates came from single weak diodes, so its mirror outputs
  held their diodes' VDS only at tt. At ss_cold the NMOS mirror's output sat
  0.28 V below its diode and copied 7% less, which lowered gm·Rx.
- The CCII's bias mirrors ran 25 mV above threshold. There a 1 mV offset
  moves the current by about 2%, and the source of the PMOS follower, at
  2.6 V of VDS, ran 25% above its sink with a different temperature drift.
  gm·Rx ran from 1.70 (ff_cold) to 1.85 (ss_hot) in the tl bench.
- The CCII's z mirrors had wide L = 1 um diodes, and the x-to-z transfer
  lagged 4.0 degrees at 4 MHz and 19.7 degrees at 20 MHz. The lift above the
  pole was about 1.8 dB at 20 MHz at tt, and it grows with the pole.
- With mismatch left on one block at a time (14 samples each), the standard
  deviation of the 20 MHz magnitude was 0.29 dB from the TA, 0.33 dB from
  the x-stage loop devices and 0.28 dB from the CCII's bias mirrors. The TA's
  share came mostly from its 5/1 um tail and Iset_gm diode and from its
  L = 0.5 um mirrors.

The fixes taken are listed below.

- The TA's cascode gates come from two-diode stacks that match the mirror
  and cascode devices (MPS1 and MPS2 for VPC, MNS1 and MNS2 for VNC), so each
  mirror output sits at its diode's voltage at every corner.
- The TA's mirrors run at L = 1 um, and its tail, Iset_gm diode and cascode
  bias sink at 10/2 um.
- The CCII's bias mirrors are 2/4 um NMOS and 6/2 um PMOS fingers in strong
  inversion. Each follower runs at 9/16 of Iset_Rx, which centres the
  30-sample extremes.
- The z mirrors run at L = 0.5 um (PMOS) and 0.6 um (NMOS) with their W/L
  kept, which cut the x-to-z lag at 4 MHz to 1.8 degrees.
- The gm servo's target current went from 7 to 7.75 uA, which returned the
  code-2 pole at tt to 4.3 MHz after the other changes.

A trial with the x-stage loop devices at four times their area cut the CCII's
share of the sigma but raised the lift and the spread over corners, so it was
not taken. After the fixes, the tl bench reads gm·Rx from 1.89 to 1.91 over
the corners, and both own rows are met, from -1.16 dB (ss_cold, sample 28)
to +1.22 dB (ff_hot, sample 22), in ``signoff run signoff/seatune.toml``.
The code-7 pole at ss_hot stays at 8.06 MHz or more over 30 samples in
``make mismatch``.

12. Low-pass phase at ss_hot
============================

The first cut read -58.9 degrees in the job bench's low-pass window at
ss_hot against at least -55, with the code-2 pole at 3.38 MHz. In the AC path
at tt the excess phase at 4 MHz was 1.0 degree in the TA, 4.0 in the CCII's
x-to-z mirrors, 0.8 in the B amplifier and about 2 in the buffer. The z-mirror
change of note 11 removes about 2 degrees. The low-pass state of Iset_Rx is
now seven units of IGM/4 (3.5 times the all-pass state), which sets gm·Rx at
0.90 to 0.92, below a. The numerator of K(s) then has a left-half-plane zero
at about twelve times the pole. Its lead moved the low-pass phase at 4 MHz
at ss_hot by 5 degrees in a scratch AC run, which cancels most of the loop's
lag. Above the zero the low-pass response
falls no further, and the lp bench reads -17 dB (ff_cold) to -35 dB (ss_hot)
at 20 MHz in ``signoff sim signoff/seatune.toml lp --corner C``. The job bench's low-pass window then reads -52.9 degrees at ss_hot
and -35.9 degrees at ff_cold, inside -55 to -34, in
``signoff run signoff/seatune.toml``.

13. y-to-x gain of 0.960 in low-pass mode at ss_hot
===================================================

The tl bench prints a in the all-pass state only, where it reads 0.982 to
0.986 over the five corners in ``signoff sim signoff/seatune.toml tl --corner
C``. Scratch copies of those decks with the low-pass state selected (lp=1),
run on the schematic netlists, read 0.980 at tt, 0.977 at ss_cold, 0.983 at
ff_cold and 0.980 at ff_hot, but 0.960 at ss_hot, below the 0.97 that the
plan asks of the x stage at every corner. The lp_gain row, which a sets, is
met at -0.388 dB at ss_hot. Note 20 gives the cause.

14. B at code 7 short of 8/3
============================

The tl bench read B at code 7 from 2.598 to 2.619 over the corners, 2% to
2.6% under 8/3. All eight output units ran through one 40 um cascode, whose
VGS rose with the code, so the unit drains sat at 0.752 V against the input
diodes' 0.830 V at ss_hot. The hv NMOS at L = 0.6 um copies about 0.5% per
10 mV of VDS there, which made B fall with the code. Each group (fixed unit,
b0, b1, b2) now has a cascode of its own, 5 um per unit, so every cascode runs
at one current density whatever the code, and the cascode bias stack carries a
replica of an on steering switch. The unit drains then sit within 15 mV of the
input diodes at every code, and the ratio B(7)/B(0) reads 8.00 at tt.

The rest of the error was a common loss at the amplifier's input. The CCII's
uncascoded z sink MN5Z (2.8 uS) shunts the three input units (238 uS together),
which took 1.2% from B at every code. A cascode does not fit under the input
diodes' 0.9 V, so MN5 and MN5Z moved from 6/0.6 um to 9/0.9 um. The tl bench
then read B at code 7 from 2.642 to 2.648 over the five corners (schematic,
``signoff sim signoff/seatune.toml tl --corner C --schematic``).

15. Pole spread under mismatch
==============================

Thirty samples at ff_cold put the code-0 pole at up to 2.155 MHz against at most
2, with a sigma of 6.3%. Runs with the kit's mismatch switched off one block at
a time (``mm_ok=0`` on every device of that block in scratch copies of the
netlists) split it as 4.5% from the gm servo and 4.2% from the B amplifier, the
rest being under 1%.

- The B amplifier's 4/0.6 um units have a sigma of VT near 4.5 mV. One output
  unit against three input units gave B at code 0 a sigma of about 5%. The
  units went to 3/1.2 um, which doubles the area and halves W/L, so the current
  mismatch of a unit falls by about half.
- The servo's dV resistor was one rppd instance. The kit draws the sheet
  resistance of each instance with a sigma of 1.5% whatever its size, so dV and
  gm moved by 1.5% from that one device. It is now eight segments in series, so
  its share falls to 0.53%.
- The servo's mirrors, comparator diodes and error amplifier were doubled in W
  and L, which cut their share by half.

The code-0 sigma at ff_cold fell to 3.4% and the code-7 sigma at ss_hot to
2.0% (``signoff sim signoff/seatune.toml ap --corner C --samples 30
--schematic``). The servo's target current then set the pole between the two
mismatch rows, since the window that the five corners and 30 samples leave is
only about 4% wider than they need.

16. All-pass lift after the larger B units
==========================================

The larger units slowed the B amplifier's input node, and the all-pass
magnitude at ff_cold rose from 0.44 to 0.70 dB at 20 MHz, with one of 30
samples at +1.50 dB. The follower sinks MR3 and MR4 went from 2.0 to 2.1 um
fingers, which raises the x-stage current by about 5% and lowers gm·Rx from
1.90 to 1.85. The ap bench then read from -0.15 to +0.48 dB over the corners,
and the 150 samples from -1.38 to +1.06 dB (schematic).

17. Wake-up excursion
=====================

Between 0.65 and 1.0 us after PD fell, VOUT ran to between 2.8 and 3.5 V for
about 50 ns, at every corner. In a scratch copy of the wake deck at tt, the B
amplifier and the buffer, which run from IREF, woke about 0.3 us after PD fell,
and the servo brought ITA and IRX up 0.5 us later. ITA settled in about 5 ns,
and IRX, which charges about 0.8 pF of long bias mirrors in the CCII, took 50 ns
more. O had drifted to a rail in power-down, so the TA woke fully unbalanced
and drove twice its tail current into an x terminal that could not yet sink it.
X ran to VDD, and the buffer followed it.

Two changes were made.

- In power-down, O and X are both held at VIN by transmission gates in the TA
  (MSON and MSOP from INP to INN, MSXN and MSXP from ZC to INN). The TA then
  wakes balanced, and VOUT starts from the input's level.
- A 3 pF capacitor on the ITA line slows the TA's bias to the IRX line's rise,
  so the x stage is biased first.

What remains is a dip of X while the x stage itself comes up. Its NMOS-follower
node N2 falls from VDD faster than the PMOS-follower node N1 rises, so the
output PMOS conducts before the output NMOS. The wake bench prints the largest
excursion of VOUT from its settled band, once VOUT has first entered it, as
wake.excursion_mv: 365 mV at tt and 938 mV at ff_cold on the extracted core
in the sign-off run of the README, section 3. Releasing the X gate only when
the x stage is biased would remove the dip, and it was not built.

18. TA output headroom
======================

At ss_hot the TA's cascode bias device MT3 sat in triode (0.300 V of VDS against
0.341 V of VDSAT), and the z-copy cascode MPC kept 54 mV at DC, because VPC
was two stacked PMOS diodes below VDD. Both TA mirrors are now wide-swing
cascodes. Each mirror's diode has a cascode of its own (MP1C, MN3C), whose
source tracks the output's cascode source whatever the gate bias, and each
gate bias comes from one weak diode. MPS1 runs at five times the PMOS cascodes'
current density and MNS1 at six times the NMOS one's, so the mirror outputs sit
about 1.2 and 1.45 overdrives from their rails.

The first try set MPS1 at ten times the density. A headroom run at the
crossings (``make crossings``) then put the PMOS diode-side cascode MP1C
286 mV into triode at ff, 105 C and 3.0 V, where the servo's current raises
the overdrive, and the PMOS source of the NMOS cascode stack (MPB3, whose gate
was VPC) 136 mV into triode. MPB3 now copies a diode at the cascodes' density
(MPS2, fed by one tail unit MT4). The same run put the CCII's follower sink MR3
57 mV into triode in low-pass mode at ss, 105 C and low resistors, and its bias
mirrors moved from 2/4 um to 2.8/2.8 um fingers at the same area, which lowers
their VDSAT by about 0.1 V. After both changes no biased device of the signal
path is within 50 mV of triode at any crossing, in both modes, at codes 0 and
7, with VIN 50 mV either side of its DC level (doc/records/crossings.txt).

19. DC level of VOUT
====================

The ap and lp benches print VOUT - VIN at DC. On the schematic it runs from
+12.6 mV (ss_cold) to -69.9 mV (ff_hot) in all-pass mode and from +3.9 to
-93.0 mV in low-pass mode (``signoff sim signoff/seatune.toml ap lp --corner
C --schematic``). O stays within 3 mV of VIN, so the offset is the x stage's:
X sits at Y plus the PMOS follower's VSG less the NMOS output device's VGS, and
the two move apart with temperature (about -0.4 mV/K) and process. A fixed
shift cannot bring a spread of 80 mV inside ±20 mV. The rows dc_level_ap and
dc_level_lp stand in signoff/pending.

Three attempts were made on scratch copies of the schematic and run with
``signoff sim signoff/seatune.toml ap lp tl buf --corner C --schematic
--samples 0`` at the five corners. The baseline of those runs reads -68.0 to
+14.0 mV in all-pass and -90.2 to +5.8 mV in low-pass mode, and the buffer's
own offset is under 0.2 mV, so the whole offset is the x stage's.

The first attempt re-sized the loop. A screening sweep of 18 size sets (op of
the CCII alone, ideal bias) showed that every change that flattens the
temperature slope of VSG(M1) - VGS(M3) also moves the offset positive, and the
slope would reach zero only at about +125 mV. The best set, M1 and M4 at
19.2/1 um and M2 and M3 at 8.4/2 um, read -26.3 to +37.4 mV in all-pass and
-56.2 to +11.3 mV in low-pass mode. The larger loop devices slowed the x stage
and ap_mag_hi rose to 1.691 dB at ff_hot, so the attempt missed both rows and
broke another.

The second attempt placed a replica of M1 and M2, biased by copies of the x
stage's own mirrors in both states, in the buffer's feedback path, so that
VOUT settles at X less the same VSG - VGS. With the replica's drains at the
x stage's VDS and 2 pF across it to keep the buffer's phase margin (70.3 deg
at ff_hot), VOUT - VIN read -0.2 to +1.2 mV in all-pass and -2.6 to +2.2 mV
in low-pass mode, and the poles, a, gm·Rx and the low-pass gain held. The
replica's gain of about 0.98 inside the buffer's loop lifts the whole
all-pass response by about 0.19 dB (ap_mag_hi 0.757 dB against 0.567 dB on
the same schematic runs), and 8 mismatch samples at ff_hot spread the DC level
from -15.2 to +10.0 mV. The extracted 30-sample row ap_mag_hi_mc_corners has
0.16 dB of margin, so the attempt was not taken. A replica with bootstrapped
drains and a gain nearer unity is the next step.

The third attempt was sized on paper only. An integrator that senses VIN -
VOUT and steers about ±24 uA through 2.5 kOhm between VOUT and the buffer's
inverting input would cover the spread, but a crossover of 1 kHz needs 5 pF
with 0.26 uS of transconductance, or 20 pF with 1 uS, and the DC level would
settle about 0.2 ms after wake-up. It was not built.

Those attempts left +13.8 to -68.1 mV in all-pass and +5.6 to -90.3 mV in
low-pass mode on the extracted core. Note 26 gives the correction that met
the rows.

20. y-to-x gain in the low-pass state
=====================================

In the low-pass state at ss_hot the tl bench reads a at 0.963 on the
schematic. In a scratch AC run the follower nodes follow Y with gains of 0.992
(N1) and 0.974 (N2), and the output pair passes 0.979 of them to X. The output
pair's output conductance (11 uS for the four devices) against its gm (536 uS)
takes 2%, and the N2 sink MR3 takes 1.7%. Both grow as the square root of the
current against gm, so the low-pass state, at 3.5 times the all-pass current,
loses about 1.9 times as much. Doubling the width of the bias mirrors gave
0.965 and halving their length 0.961 in the same run, so neither was taken.
The low-pass gain row that a sets is met at -0.37 dB at ss_hot.

21. Layout
==========

The kit's device generator names each generated cell by a short hash of its
parameters, and two sizes of the CCII came out in one cell, which drew
overlapping devices. Each device now passes its own name as a parameter and the
layout script stops if two devices share a cell. A gate contacted at one end
only moves the guard ring's tap implant too close to the thick-oxide gate
(pSD.i, pSD.j), so gates are contacted at both ends with their own vias.
Magic extracts no well junctions, so the 65 fF at X that stood for the
body-tied devices' wells stays in seatune_vdcc.

22. Wiring of the drawn core
============================

The first drawn core ran every net on a track along its whole row and over a
metal4 spine at the cell's edge. The extracted wiring put 60 to 100 fF on the
CCII's z-mirror nodes and 97 fF on the B amplifier's input, and the x-to-O lag
at 8 MHz, code 7, tt was 11.1 degrees against 6.8 on the schematic, which moved
the code-7 pole at ss_hot down by about 4%. Each spine now lies where its net's
tracks are shortest, tracks span only their own terminals, and the CCII's z
mirrors share one row above the loop. The lag fell to 7.2 degrees (phase of the
x-to-O transfer in a copy of the tl deck that
``signoff sim signoff/seatune.toml tl --corner tt`` wrote, extracted core).


23. Model of the section
========================

The first model took each block transfer as one pole fitted to its phase over
1 to 30 MHz and the x port as Rx with an inductance. At tt it placed the
-90 degree points within 0.7% of the transistors but read the all-pass
magnitude at VOUT 0.2 dB low at 20 MHz (0.185 dB against 0.388 dB). A mirror
pole with the feed-forward of its gate capacitance keeps more magnitude than
one pole of the same phase, and the B amplifier peaks (1.029 at 30 MHz with
8 degrees of lag), which no single pole can give. The model built from the
block runs' complex responses as they stand matched the macro within 0.02 dB,
so the topology was right and the forms were not. Each transfer is now two
poles and a zero, Z_x takes the same form, and each admittance carries the
real part that a capacitance seen through a lagging gain gives (the buffer's
input reads -0.8 uS at 30 MHz). The buffer's response is used as run, because
a fitted second-order form failed at ss_cold on its Miller zero. The blocks'
bias ports are held through 1 H chokes with their wire capacitance, since a
bias line held by a source carries no AC that the bias bank's cascodes would
let through. At tt the model then reads 0.372 dB against 0.388 dB and the
largest -90 degree error is 0.28% (scratch run of the model bench's decks,
extracted core).

The first block runs loaded the buffer with the wire estimate of VOUT alone,
30 fF in place of 2 pF and 30 fF, and the buffer's fit failed at ss_cold,
which showed the slip. The bench's 2 pF is now added to the estimate.

24. Planted circuit faults
==========================

The crossed b1 steering pair of the B amplifier was the first second fault.
Iset_B still sources (1 + code)·Iu into O while the units sink a different
multiple, so O runs 0.2 to 1.2 V off VIN at code 2, and the code-2 -90 degree
measure of the ap bench finds nothing at four corners. Aimed at ap_pole_code0,
the row was left without a value rather than with a measured miss. Aimed at
b_code7, the tl bench caught it with 1.99 against 2.640, but the tl runs made
the fault check 293 s long and the sign-off 32.5 minutes. The second fault now
crosses B1 and B2 at the bias bank's instance in the macro's SPICE. The bank
then steers Iset_B and the unit groups from the same wrong bits, O stays
balanced, and code 2 runs as code 4: the ap bench reads 1.87 dB at ff_hot
against ap_mag_hi's 1.5 dB (``signoff sim signoff/seatune.toml ap --corner
ff_hot --samples 0`` on a patched copy).

The lead zero of note 25 flattened every code, and the crossed bits then
left code 2 at about +0.54 dB at ff_hot, inside ap_mag_hi. The fault now
fails job_typ: with code 2 run as code 4 the whole macro's all-pass phase at
4 MHz reads -61.6 degrees at tt against -102 to -80 (a copy of the tt job
deck with the bits crossed by hand).

25. Every code an all-pass
==========================

With gm·Rx at 1.83 to 1.86 only code 2 was flat. Code 7 rose to +2.52 dB at tt
and +3.06 dB at ff_hot at 20 MHz, and code 0 drooped to -0.90 dB at ff_cold.
A lag between the x current and O lifts the magnitude above the pole by about
17·ωp·τ dB. At tt, code 7 and 10 MHz, the x-to-O path lagged 9.3 degrees
(2.59 ns), of which the z mirrors gave about 1.5 ns and the B amplifier's
input node about 1.1 ns, and the TA 5.0 degrees (1.38 ns).

A resistor RZ1 in series with the 20 pF (rppd, 10 by 6.25 um, 169 Ohm at
typical) places a zero that cancels the lag at every code, since the lag does
not move with code. The all-pass Iset_Rx units went from 10 to 9.1 um, which
returns gm·Rx to 1.94 to 1.97 (0.985 to 1.003 of 2a), and the low-pass units
from 10 to 8.8 um, which re-centres the low-pass phase window with the zero
in place. The CCII's first z mirror (MP3, MP3Z) went from 30 to 20 um, out of
weak inversion, and MP2D from 15 to 10 um with it. The servo's target went
from 7.07 to 7.35 uA (MNT 14.69 um), which raises every pole by 3.9% after
gm·Rx rose.

The trials, all on patched copies of the run netlists at tt and then at the
five corners, are listed below.

- Rz of 150 Ohm with Iset_Rx unchanged: every code drooped, -1.15 dB at
  code 0 to -0.46 dB at code 7, since gm·Rx was now too low.
- Rz of 150 Ohm with the all-pass units at 9.4 um: -0.47 dB at code 0 to
  +0.18 dB at code 7 at tt, and at 9.1 um code 7 at ff_hot reached +1.19 dB,
  because the lag was cancelled too little there.
- Rz of 175 and 200 Ohm: 200 Ohm cancelled too much at code 7 (-0.23 dB at
  tt), and 175 Ohm with the higher servo target put code 7 at ss_cold at
  -0.80 dB.
- MP3 at 10 um cut the x-to-O lag by only 0.12 ns and lowered lp_gain at
  ss_hot to -0.447 dB, so 20 um was kept.
- Low-pass units of 10, 9.0 and 8.5 um gave low-pass phases at 4 MHz of
  -49.9 to -34.9, -52.3 to -36.6 and -53.6 to -37.6 degrees over the corners.

What remains is the spread of the lag against Rz·C. Rz·C follows the
servo's resistor, but the transistor lag runs from 2.27 to 2.98 ns over the
corners, so ff_hot stays a little under-cancelled and ss_cold a little
over-cancelled. In ``signoff sim signoff/seatune.toml ap --corner C --samples
0`` every code lies within -0.66 to +0.74 dB at the five corners, and over
30 samples at ff_cold, ss_hot, ff_hot and ss_cold within -1.22 to +1.07 dB
(before the wake-up and DC-level changes of notes 26 and 27).

With those changes in, 30 samples at ff_cold put the code-0 pole at up to
1.993 MHz, 0.34% inside its limit, while code 7 at ss_hot kept 3.1%. The
servo's target went to 7.29 uA (MNT 14.57 um), which lowers every pole by
0.8%. The sign-off run named in the README then reads 1.979 MHz (1.1%) and
8.182 MHz (2.3%). The two margins add up to about 3.4% of the window, so the
5% at each end that was aimed at is out of reach with C at 20 pF.

26. DC level of VOUT
====================

Note 19 left VOUT - VIN at +13.8 to -68.1 mV in all-pass mode. The offset is
now removed in the buffer, at DC only. Two stacked half-scale replicas of the
x stage (MQ1 to MQ22) sit on a divider at about VDD/2 and are biased from the
CCII's own IRX line, so they follow both Iset_Rx states. The first gives XR,
the divider's level plus the x stage's offset, and the second, on XR, gives
XR2 at twice the offset. Through a differential low-pass near 80 kHz (RQ3,
RQ4, CQF1, CQF2) they drive a half-size auxiliary input pair (MQA1, MQA2) in
parallel with the buffer's input pair, so the loop sets VOUT at X less the
offset. The pair's gates carry no signal, so no node is added inside the
buffer's loop. The first-stage mirror went from 20 to 30 um to carry both
pairs' current at the output device's density. The divider closes only with
the replica's bias and is open in power-down.

The attempts, each built and run at the five corners or at tt, are listed
below.

- One half-scale replica into a full-size auxiliary pair met the level
  (-3.25 to +2.07 mV in all-pass) but lowered the magnitude by up to
  0.061 dB at ff_hot. The correction runs the main input pair unbalanced,
  and its two halves then differ in output conductance, which acts as a gain
  error that grows with the offset (about 0.0007 dB per mV at ss_hot). Two
  stacked replicas into a half-size pair bring it under 0.05 dB.
- Without the low-pass on the auxiliary gates the replica's noise raised the
  input noise to 142.6 uVrms at tt.
- Filter capacitors returned to the output put the pair's corner too close to
  the band: -0.88 dB at 100 kHz at ss_hot.
- A full-scale replica left +3.3 to +4.6 mV, because the x stage carries
  about 1.4 uA at DC against the z path's standing offset, and Rx times that
  current is invisible to a replica.
- Gate capacitors to VSS charged out of step with the divider at wake-up, and
  VOUT - VIN was still 32 mV 7 us after PD fell. The differential capacitor,
  the divider switched by the replica's bias and a clear of XR2 in power-down
  removed that.

Over the five corners ``signoff sim signoff/seatune.toml ap lp --corner C
--samples 0`` read -3.4 to -0.1 mV in all-pass and -11.6 to -4.3 mV in
low-pass mode, and 30 samples at tt -13.8 to +13.7 mV. gm·Rx, a and the
poles did not move, and the buffer's phase margin stayed at 70 degrees or
more. The supply current rose by about 175 uA.

27. Wake-up order and the held level
====================================

In power-down O and X were held at VIN itself, so the 20 pF hung on the input,
and VOUT floated near 2.9 V. At wake-up VOUT dipped twice to about 0.8 V at
ff_cold (note 17). The bias families from IREF were up by 1.4 us and the
servo's only near 2.0 us, the buffer's output sink conducted while GATE2 was
still near VDD, and the x stage's pull-down gate N2 fell long before N1 rose.

The fix is an order. A new cell, seatune_level, feeds VIN through about
5 kOhm of rppd to a level node LVL, which the held 20 pF low-passes. In
power-down, and after it until a bias-good signal BG rises, transmission
gates hold O, X and VOUT at LVL. BG comes from seatune_ref. A copy of the
replica's error branch NA is compared with 0.9 of a copy of NB, so BG rises
once the servo's output is near its own target rather than at a fraction of
IREF. BG also waits for the x stage (RDYB pulled low once the CCII's cascode
bias is up), and PD forces it low. N1 and N2 of the x stage rest on X in
power-down rather than on the rails, the buffer's output sink follows its
bias through 100 kOhm, so it comes up after GATE2 has left VDD, and VCP,
VCN, VM, NA, NB and LB are clamped in power-down.

The attempts, each built and run in the wake bench at tt and ff_cold, are
listed below.

- GATE2 shorted to the first stage's mirror node until BG: the output device
  then led the sink and pushed VOUT up 0.15 V.
- The buffer's output stage held off until BG: the sink ramped from zero
  after the release and the buffer rang, 199 mV at tt and 231 mV at ss_cold.
- N1 and N2 held at X until BG: at the release N2 still led N1, and X fell
  to 0.93 V (468 mV at tt).
- A boost current into the servo's error amplifier while BG was low brought
  TG up 0.2 us sooner, but BG fired before the x stage had settled (329 mV
  at tt).
- An RC of 200 to 800 kOhm on the gate of MR3: 126 mV at 400 kOhm against
  149 mV, and 510 mV at 800 kOhm.
- N2 pulled up while awake and not ready: ff_cold fell to 122 mV, but tt rose
  to 271 to 355 mV, because N1 rose first and X ran up 0.4 V.
- A three-input NOR for BG: its stack nodes were kicked 0.63 V above VDD and
  0.86 V below VSS at the PD edges, so BG is made by inverters.

The first BG comparator fed 0.2 of NB's current back into the comparator node
while BG was low, for hysteresis. With it the awake operating point failed
in the ap and idd benches at tt at code 0 ("Transient op failed, timestep too
small") after gmin and source stepping, and it converged with the feedback
removed. A Schmitt trigger on the comparator node in its place failed the
same way in the tl bench at ff_cold, and converged with the Schmitt's
feedback devices removed. BG is therefore a comparator without hysteresis,
made by inverters, which trips once as the servo's current rises through 0.9
of its target at wake-up.

What remains is a dip before the release, when IRX arrives. N2, fed through
one mirror (MR3), falls about 40 ns before N1's source MR6 is up, because NB
must first swing about 1 V on some 200 um² of PMOS gate. The output PMOS then
leads and drags X, and LVL and O with it. The servo also still comes up about
0.6 us after the IREF families (TG at 90% at 2.06 us at tt against 1.36 us),
which the held outputs now hide but do not remove.

The wake bench keeps ``.option rshunt=1e12``: every gate is clamped in
power-down, but nodes between two off devices still float, and without the
shunt the powered-down operating point with O at VDD fails at ss_cold.
