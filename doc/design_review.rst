.. ============================================================================
.. design_review.rst  Findings against the plan and their status
.. ============================================================================

============================
seatune design review record
============================

1. Scope
========

The findings below come from two reviews of the plan made before design and
one review of the first cut. Each works a concrete case through the design
(headroom, range, stability and start-up at the worst corner, bench
definitions and run time) and shows the fault. The reviews of the plan gave
DR-1 to DR-18 and the mismatch case R-19, and the review of the first cut gave
R-20 to R-26. R-27 and R-28 come from the model bench's figures over the codes.
A reading of the signed-off design gave R-29 to R-33, and a second review of
the plan beyond the specification gave DR-19 to DR-23, of which DR-19, DR-22
and DR-23 concern this step and DR-20 and DR-21 the direct modes.
The table keeps each finding with its fix and the bench, row or run that
covers it. In the status column, "now" means that the covering bench or run
exists and its rows are met, "partly" that part of the fix or its cover is
missing, and "later" that the covering part is on the pending list.

2. Findings
===========

The findings, with their severity, fix and coverage, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 18 6

   * - id
     - failing case
     - severity
     - fix taken
     - covered by
     - status
   * - DR-1
     - A CCII whose z copies i_x with one mirror a side, followed by a
       mirror-type B amplifier, latches O to a rail; swapping the TA inputs
       instead makes X a shelf with no -90 degree point.
     - serious
     - TA p input on O and n input on VIN. The inversion sits in the CCII's
       second z mirrors, so z sources +i_x when i_x flows into x.
     - every bench prints o_minus_vin_mv; ap fails when the -90 degree
       crossing is missing
     - now
   * - DR-2
     - Bodies at VSS give a y-to-x gain near 0.84 and gm·Rx from 1.2 to 4.9.
     - serious
     - M1 to M4 of the x stage have their bodies at their own sources, and the
       follower drains sit on diodes that match the output pair's VDS.
       a holds 0.98 or more in the all-pass state at every corner, but reads
       0.966 in the low-pass state at ss_hot, for the cause of design
       note 20, and the low-pass gain row that it sets is met.
     - tl (y_to_x and y_to_x_lp, gmrx_ap, gmrx_lp), lp and ap rows;
       ``make x-gain`` (doc/records/x_gain_lp.txt)
     - partly
   * - DR-3
     - A dead LP pin passed every row.
     - serious
     - The job bench measures a low-pass window, and lp prints the gain at
       20 MHz.
     - job_lp_typ, job_lp_corners, lp
     - now
   * - DR-4
     - Iset_Rx taken from IREF while gm follows the servo, and a square-law
       low-pass ratio.
     - serious
     - ITA and both IRX states are mirrored from IGM, and the low-pass state
       is one mirror ratio set from runs. It is 3.5 times the all-pass state
       and sets gm·Rx a little below a on purpose (design note 12).
     - tl at every corner, ap and lp rows
     - now
   * - DR-5
     - One translinear cell gives B = sqrt((1 + code)/3).
     - serious
     - B is a ratio of device counts in a class-A NMOS mirror, not the
       translinear adjustable current amplifier that the specification names:
       three input units against one fixed and 1, 2 and 4 steered output
       units, each group with a cascode of its own (design note 14). Trial
       translinear cells set by a ratio of bias currents missed code 0 by +4
       to +58% and code 7 by -9 to -37% over the corners.
     - tl (b_code0, b_code7), pole rows
     - now
   * - DR-6
     - In-loop poles raise the all-pass magnitude above the pole by about
       17·fp/f_b dB and eat the pole window.
     - serious
     - Short mirrors in the B amplifier and the CCII's z path (x-to-z lag of
       1.8 degrees at 4 MHz at tt), shorter wiring of the drawn core (design
       note 22). The x-stage current sets gm·Rx at 1.83 to 1.86, below 2a, to
       flatten the lift (design notes 11 and 16). The model carries each
       in-loop lag as two poles and a zero from its block run (design
       note 23) and places the -90 degree points within 0.32% of the
       transistors at every corner and code.
     - ap at every corner; model_f90 (model bench)
     - now
   * - DR-7
     - A gm·Rx sigma of 2.3 to 3.9% on a response already at +1.2 dB fails the
       30-sample magnitude rows.
     - serious
     - Matched cascode stacks and longer mirrors in the TA, and the CCII's
       bias mirrors in strong inversion (design note 11).
     - ap_mag_hi_mc, ap_mag_lo_mc; the own rows of R-19
     - now
   * - DR-8
     - A servo offset of 2.4 mV at dV = 19 mV moves gm by 13%.
     - serious
     - dV of 103 to 126 mV over the five corners (operating points of
       scratch copies of the tl deck, schematic), a replica of four 10/1 um
       units a side, the dV resistor in eight segments and larger servo
       mirrors (design note 15).
     - own rows ap_pole_code0_mc_corners and ap_pole_code7_mc_corners;
       ``make mismatch`` (doc/records/pole_mismatch.txt)
     - now
   * - DR-9
     - Pin inverters and clamps see 3.6 V gate to source, above the kit's
       3.3 V rating.
     - serious
     - Rail-to-rail devices have L of 0.6 um (NMOS) and 0.5 um (PMOS) or more,
       the CCII's NMOS z cascode among them. The README states that 3.3 to
       3.6 V and the power-down edges lie outside the kit's rating.
     - ``make soa`` (doc/records/soa.txt: 260 of 487 devices above 3.3 V at
       some instant, largest 3.878 V at ff_cold)
     - now
   * - DR-10
     - Headroom at ss, 105 C, low R and 3.0 V.
     - medium
     - Plain sources, an NMOS-input buffer, a PMOS-input error amplifier,
       wide-swing TA cascodes (R-24) and lower-vdsat CCII bias mirrors.
     - ``make crossings`` (doc/records/crossings.txt: no signal-path device
       within 50 mV of triode)
     - now
   * - DR-11
     - O drifts to a rail in power-down, and a short power-down misses the
       slew of 20 pF.
     - medium
     - O, X and VOUT are held at LVL, VIN's DC level, in power-down and
       until bias is good (R-30). The wake bench still starts O at VSS and at
       VDD at time zero and prints the worse.
     - wake
     - now
   * - DR-12
     - With IREF absent every mirror draws 126 to 431 uA, and pins at
       mid-level cost current.
     - medium
     - The servo holds its tail off without IIN. PD has a Schmitt input and a
       weak pull-up, code and LP are gated by PD, and no pin has a resistor
       pull.
     - idd with pins at the rails; ``make iref-open``
       (doc/records/iref_open.txt: the macro does not bias and draws 6.7 to
       113 uA, and the hold gates keep O within 1 mV of VIN's DC level; at
       ff_hot from O at VDD, VOUT ends at 2.81 V)
     - now
   * - DR-13
     - Switching mirror gates shares charge and steps the output.
     - low
     - Codes and modes steer drain currents in the bias bank and the B
       amplifier.
     - job; ``make code-step`` (doc/records/code_step.txt: the phase of a
       4 MHz tone settles within one period after every step, excursions up
       to 86.7 mV). After a mode change VOUT's DC level, which differs between
       the modes, settles through the buffer's DC correction, more slowly than
       the tone's phase.
     - now
   * - DR-14
     - Wake phase picks up the DC ramp, IREF counted in VDD, power-down
       current read too early.
     - low
     - Sine fit with offset and slope, IREF on its own supply, power-down
       current averaged from 20 to 24 us after PD rises.
     - measurement tests, wake, idd
     - now
   * - DR-15
     - Distortion of the x stage at 10 uA of bias reaches -41 dBc.
     - medium
     - The x stage runs in strong inversion at 12.3 (ss_cold) to 21.0 uA
       (ff_hot) a side in all-pass mode, 15.5 uA at tt (operating points of
       scratch copies of the tl deck, schematic).
     - thd at every corner; the model's THD over codes and amplitudes
       (``make model-sweep``, doc/records/model_thd.txt)
     - now
   * - DR-16
     - An uncascoded z-copy output of 80 kOhm costs 0.41 dB.
     - medium
     - Cascoded TA output, 17 MOhm at 100 kHz and 1.1 MOhm at 10 MHz at tt
       (AC run of a scratch copy of the tl deck, schematic). With the TA's
       INP and INN held at the macro's levels its block run reads 7.9 MOhm
       (ss_hot) to 8.7 MOhm (ss_cold) on the extracted core, and the model
       counts it at X.
     - ap rows; model bench (model.rout_ta_mohm)
     - now
   * - DR-17
     - One 20 pF MIM device breaks the kit's area limit.
     - low
     - Four cap_cmim units of 5 pF. The capacitor stays schematic, since only
       the conveyor core is drawn.
     - unit size, 3333 um² each against the kit's 5625 um²; no DRC, as the
       capacitor is not drawn
     - partly
   * - DR-18
     - About 27 core-minutes of transients per sign-off.
     - low
     - Transients at 0.5 ns only where the bench needs it, and faults aimed at
       AC rows.
     - CI run time
     - now
   * - R-19
     - The all-pass magnitude under mismatch is held at typical only, and
       the corner budget of ±1.0 dB with a gm·Rx sigma of 2.5% leaves about
       15% of parts outside ±1.5 dB at a corner.
     - serious
     - The case held for the first cut, whose own rows missed at ff_hot
       (+1.78 dB) and ss_cold (-1.93 dB). The corner spread of gm·Rx and its
       sigma were both cut (design note 11), and the 30 samples now lie from
       -1.16 to +1.22 dB over the corners.
     - own rows ap_mag_hi_mc_corners and ap_mag_lo_mc_corners
     - now
   * - R-20
     - The pole window has little margin. Code 0 reached 1.890 MHz at ff_cold
       and 2.08 MHz over 30 samples there; code 7 fell to 8.06 MHz over 30
       samples at ss_hot. B at code 7 read 2.598 to 2.619 because one cascode
       carried every output unit. No row held the poles under mismatch, and
       no row showed the section's own loop stable.
     - serious
     - Per-group B cascodes and a larger B unit, eight segments for the
       servo's dV resistor and larger servo mirrors (design notes 14 and 15),
       and the servo target set between the two mismatch rows. The loop is
       broken at O by a series probe that keeps both loads.
     - own rows ap_pole_code0_mc_corners, ap_pole_code7_mc_corners, b_code7,
       loop_pm
     - partly
   * - R-21
     - VOUT sat 25 to 96 mV from VIN at DC, and the README said 20 mV.
     - medium
     - The ap and lp benches print VOUT - VIN at DC. The x stage's VGS
       difference moves with temperature, and no fixed shift brings it inside
       ±20 mV. Of three recorded attempts (design note 19) a replica level
       shift in the buffer met the level on the schematic but lifted the
       all-pass magnitude by 0.19 dB, more than the mismatch row's margin, and
       was not taken. The correction of R-31 met the rows.
     - own rows dc_level_ap, dc_level_lp, dc_level_ap_mc
     - now
   * - R-22
     - VOUT ran to 2.8 to 3.5 V for 50 ns during wake-up, and X dipped to
       0.1 V, which a slicer reads as extra edges.
     - medium
     - O and X held at VIN in power-down, and the TA's bias slowed to the
       x stage's (design note 17). A dip of 3 to 938 mV remained, and R-30
       replaced the fix.
     - own row wake_excursion
     - partly
   * - R-23
     - A reader of the specification looks for a translinear current
       amplifier for B and finds a mirror.
     - low
     - The README's block section and DR-5 state the cell and the trial
       figures that ruled out a bias-ratio cell.
     - README, section 1
     - now
   * - R-24
     - At ss, 105 C, 3.0 V and low resistors the TA's cascode bias device
       sat in triode and the z-copy cascode kept 7 to 54 mV, so the output
       resistance at X collapsed on the positive swing. The CCII's sink MR3
       reached -5 mV in low-pass at code 0.
     - serious
     - Wide-swing PMOS cascode in the TA (design note 18).
     - crossings record with its headroom list
     - now
   * - R-25
     - The generators of the bias and servo schematics lay apart from their
       outputs.
     - low
     - The generators were removed. The .sch and .sym files are the sources
       and are edited in xschem.
     - ``make netlists``
     - now
   * - R-26
     - The kit's DRC deck, run on small test layouts, passed two Metal2 lines
       wider than 0.39 um at 0.22 um spacing and Metal1 lines at 0.20 um, and
       it flags an N+ area for LU.b only when no part of it lies within 20 um
       of a tie.
     - low
     - The project's own script measures both rules as margins on every drawn
       cell; the drawn core has no wide line.
     - rows ``*_lub_margin`` and ``*_wide_lines`` in the analog configurations
     - now
   * - R-27
     - THD grows as the code falls, because the pole nears the 1 MHz tone and
       the x terminal carries more current. At code 0 a 100 mVpp tone gives
       -40.8 dBc at tt and -37.9 dBc at ss_hot, past the -40 dBc that the THD
       row holds at code 2 only (copies of the thd bench's deck at code 0,
       extracted).
     - medium
     - No change to the circuit. The datasheet gives THD over codes and
       amplitudes from the model, with the transistors' figures at code 0 and
       at 400 mVpp.
     - the model's distortion (``make model-sweep``,
       doc/records/model_thd.txt); thd at code 2
     - partly
   * - R-28
     - The in-loop lags of 104 to 129 MHz (TA and x-to-z path) lift the
       all-pass magnitude above the pole by more as the pole rises. At codes
       5 to 7 the magnitude at VOUT reaches +1.30 to +3.06 dB below 20 MHz at
       every corner, and code 4 reaches +1.87 dB at ff_hot. The magnitude
       rows hold code 2 only.
     - medium
     - The lead zero of R-29 flattened every code.
     - own rows ap_mag_codes_hi, ap_mag_codes_lo and their 30-sample rows at
       every corner
     - now
   * - R-29
     - Only code 2 was flat. On the extracted core code 7 reached +2.52 dB at
       tt and +3.06 dB at ff_hot below 20 MHz, and code 0 drooped to -0.90 dB
       at ff_cold, because the x-to-O path lags about 2.4 ns and gm·Rx was
       set at 1.83 to 1.86 to flatten code 2 alone.
     - serious
     - A 169 Ohm rppd resistor in series with the 20 pF cancels the lag at
       every code, gm·Rx returns to 1.94 to 1.97, the first z mirror leaves
       weak inversion, and the servo's target re-centres the poles (design
       note 25).
     - own rows ap_mag_codes_hi, ap_mag_codes_lo and their 30-sample rows at
       every corner; the model carries Rz (model_f90)
     - now
   * - R-30
     - At ff_cold VOUT dipped to 0.80 V for 25 ns during wake-up, two false
       edges for a slicer, because the servo's bias family came up 0.6 us
       after the others, the buffer's sink led its gate and N2 led N1. In
       power-down VOUT floated and the hold gates hung the 20 pF on VIN.
     - serious
     - O, X and VOUT are held at LVL, VIN low-passed through 5 kOhm, until a
       bias-good signal from the servo's own replica and the x stage's bias
       releases them. N1 and N2 rest on X in power-down, and the sink follows
       its bias through 100 kOhm (design note 27). VOUT's hold has a level of
       its own, since a shared one closed a loop that stopped the awake
       operating point from converging. The excursion fell from 938 to
       151 mV at its worst corner, and the rest is a dip before the release.
     - own row wake_excursion, in signoff/pending; wake, idd_pd
     - partly
   * - R-31
     - VOUT - VIN ran from +13.8 to -68.1 mV in all-pass and to -90.3 mV in
       low-pass mode (R-21).
     - medium
     - Two stacked half-scale replicas of the x stage drive an auxiliary
       input pair of the buffer, at DC only (design note 26). gm·Rx, a and
       the buffer's phase margin did not move.
     - own rows dc_level_ap, dc_level_lp, dc_level_ap_mc; tl and buf rows
     - now
   * - R-32
     - VCP and VCN in seatune_ccii, NA, NB and LB in seatune_ref and VM in
       seatune_camp had no clamp in power-down, against the README's claim,
       and the servo's weak pull-up saw 4.36 V at ff_cold with a node 0.76 V
       below VSS.
     - medium
     - Each has a clamp, and 0.6 pF on the servo's start-up node keeps the
       pull-up's channel charge from kicking it below VSS. The wake bench
       keeps its 1 TOhm shunt, because nodes between two off devices still
       float and the powered-down operating point with O at VDD fails at
       ss_cold without it. The terminal-voltage record now finds the IRX and
       ITA mirror units' cascode sources about 0.6 V below VSS at ss_cold as
       the holds release, which is not yet traced.
     - ``make soa`` (doc/records/soa.txt)
     - partly
   * - R-33
     - The documents gave a stale low-pass figure at 20 MHz and quoted IREF-open
       and code-step records of earlier designs.
     - low
     - Figures from the sign-off run; both records re-run and quoted.
     - ``make iref-open``, ``make code-step``; lp bench
     - now
   * - DR-19
     - Raising gm·Rx to 2a lowers every -90 degree point by about 6%, which
       analysis put near 7.7 to 7.8 MHz for code 7 at ss_hot.
     - serious
     - gm·Rx at 2a with the lag cancelled, and the servo's target set so that
       both pole rows keep their margins under 30 samples (design note 25).
     - ap_pole_code0_mc_corners, ap_pole_code7_mc_corners, with the margins
       in the README
     - now
   * - DR-20
     - Direct transfer by tying O to VIN loads the input with 20 pF behind the
       hold gate.
     - serious
     - Belongs to the direct modes, which are not built yet. The held level
       LVL of R-30 is the node that those modes will hold O at.
     - not yet covered
     - later
   * - DR-21
     - The phase rows of the direct modes as first written are out of reach,
       because the TA's lag is doubled with the loop through O open.
     - serious
     - Belongs to the direct modes, which are not built yet.
     - not yet covered
     - later
   * - DR-22
     - A closed-loop x stage divides Rx by its loop gain, and a replica inside
       the buffer's feedback costs about 30 degrees of phase margin.
     - serious
     - The correction acts at DC only, through an auxiliary input pair whose
       gates carry no signal (R-31, design note 26).
     - dc_level rows with tl (gmrx_ap, gmrx_lp) and buf_pm
     - now
   * - DR-23
     - At code 7 at the fastest corner the uncancelled lag, the spread of
       gm·Rx and the tilt of 1 + a against 2a stack to 1.1 to 1.3 dB against
       a ±1.0 dB corner budget, and mismatch adds about 0.9 dB.
     - medium
     - ±1.0 dB at each corner is the design target, and the rows hold ±1.5 dB
       at every corner and over 30 samples at every corner.
     - ap_mag_codes_hi, ap_mag_codes_lo and their 30-sample rows
     - now


3. Departures from the specification
====================================

Two sentences of the specification describe the circuit in a way that the
design does not follow. Both are listed below with the measured reason.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - sentence
     - what is built, and why
     - covered by
   * - "a translinear adjustable current amplifier for B"
     - B is a ratio of device counts in a class-A NMOS mirror, three input
       units against one fixed and 1, 2 and 4 output units, and the code bits
       switch the units by steering their drain currents. Trial translinear
       cells run in the plan's review, whose gain was set by a ratio of bias
       currents, missed B at code 0 by +4 to +58% and at code 7 by -9 to -37%
       over the corners (DR-5), against the ±2% that the pole window allows.
     - b_code7 (2.640 to 2.693) and the pole rows
   * - "Three independent bias currents set gm, Rx and B."
     - gm and both states of Iset_Rx are copied from one servoed current
       (IGM), so gm·Rx holds over the corners. The plan's review worked out
       gm·Rx from 1.78 to 2.22 with Iset_Rx taken from IREF and gm from the
       servo (DR-4), and the tl bench now reads it within a few percent of 2a
       at every corner. B is set by the
       code bits through the switched mirror alone. ISETB, (1 + code)·Iu,
       only supplies the DC balance at O, the current that the enabled output
       units sink at rest.
     - tl (gmrx_ap, gmrx_lp at every corner), b_code7
