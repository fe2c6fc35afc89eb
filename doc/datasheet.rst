.. ============================================================================
.. datasheet.rst  seatune first-order section datasheet
.. ============================================================================

=================
seatune datasheet
=================

1. Description
==============

seatune is a first-order section for the receive path of an auxiliary
management channel, built as an analog hard macro on IHP SG13G2 with sg13_hv
devices only. In all-pass mode it trims phase with a pole programmable from
2 to 8 MHz in eight steps, and in low-pass mode it filters ahead of a slicer.
The core is a z-copy controlled-gain voltage differencing current conveyor
("Z-Copy Controlled-Gain Voltage Differencing Current Conveyor: Advanced
Possibilities in Direct Electronic Control of First-Order Filter", Section II)
with one grounded 20 pF capacitor. Its transfer at the section output X is

.. code-block:: text

   K(s) = (B·gm - sC·(Rx·gm - 1)) / (B·gm + sC),   B = (1 + code)/3

with gm·Rx near 2 in all-pass mode and near 1 in low-pass mode. The mode
changes only the bias current of the conveyor's x stage, never the signal
path. The transconductance gm is servoed to an rppd resistor, so the pole
follows B/(R·C) rather than carrier mobility. A unity-gain buffer drives VOUT
into 2 pF.

Every figure below names its run and its source. "Extracted" means that the
conveyor core (seatune_ta, seatune_ccii, seatune_camp) ran from its extracted
layout with capacitance only and the other cells from their schematics with
estimated wire loads. "Model" means the Python model of section 7, whose
parameters come from block runs at the same corner.

2. Block diagram
================

The signal path and the bias are drawn below.

.. code-block:: text

             +------------------ seatune_ta ------------------+
    VIN --+->| INN                                         ZC |--> X --+--> seatune_buf --> VOUT
          |  | INP     i = gm·(V(O) - V(VIN))                 |        |                     2 pF
          |  +------------------------------------------------+        |
          |     ^                                        +-----------------------+
          +-----|------------------------------------> Y | seatune_ccii   X      |
                |                                        | V(X) = a·V(Y) + Rx·ix |
                |                                        +-----------------------+
                |                                                   | Z = +ix
                |                                        +----------v-----------+
                +-------------------------- O <--------- | seatune_camp  B·ix   |
                                            |            +----------------------+
                                     seatune_cap (20 pF)
                                            |
                                           VSS

    IREF --> seatune_bias --> seatune_ref (gm servo) --> IGM --> seatune_bias
             seatune_bias --> ITA, IRX (two states), ISETB ((1 + code)·Iu), IBUF

The drawn conveyor core is shown below, TA, CCII and B amplifier from left to
right (made from the GDS by tools/layout_png.py).

.. image:: figures/core_layout.png
   :width: 100%

3. Pins
=======

The macro's pins are listed below. The digital pins swing to VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground
   * - VIN
     - input
     - signal, DC-coupled at VDD/2, a MOS gate
   * - VOUT
     - output
     - section output through the buffer, drives 2 pF
   * - IREF
     - input
     - 10 uA reference current into a diode to VSS, on its own supply
   * - B0, B1, B2
     - input
     - pole code, B = (1 + code)/3
   * - LP
     - input
     - 1 selects low-pass, 0 all-pass
   * - PD
     - input
     - 1 powers down; Schmitt input with a weak pull-up

The macro has no clocked logic. The code bits, LP and PD drive
transistor-level inverters and steering switches in the bias bank, so there is
no SystemVerilog, no register and no reset.

4. Operating conditions
=======================

The conditions under which every figure holds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - range
     - note
   * - supply VDD
     - 3.0 to 3.6 V
     - see section 9 for the range above 3.3 V
   * - ambient temperature
     - -40 to 105 C
     -
   * - IREF
     - 10 uA
     - from its own supply, not counted in the VDD current
   * - VIN DC level
     - VDD/2
     - driven through 1 kOhm in every bench
   * - VOUT load
     - 2 pF
     -
   * - digital pins
     - rails, 1 ns edges
     - driven through 1 kOhm in every bench

Sign-off runs every row at the five corners below. Slow corners take the
high resistor and capacitor values, fast corners the low ones.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - process
     - VDD
     - temperature
     - R and C
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 3.0 V
     - 105 C
     - wcs
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - ff_hot
     - ff
     - 3.6 V
     - 105 C
     - bcs

5. Electrical characteristics
=============================

The table below holds every row of the sign-off, from `signoff run
signoff/seatune.toml` as `.ci/run` made it (the run is named in the README's
results section), on the extracted core. Each figure is the worst over the
corners that its row covers, and the margin is the distance to the limit at
that corner. Rows marked "own" are the project's, added to the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 12 16 12

   * - characteristic
     - limit
     - worst
     - corner
     - margin
     - status
   * - all-pass pole at X, code 0
     - at most 2 MHz
     - 1.830 MHz
     - ff_cold
     - 8.5%
     - met
   * - all-pass pole at X, code 7
     - at least 8 MHz
     - 8.523 MHz
     - ss_hot
     - 6.5%
     - met
   * - all-pass magnitude at VOUT, 100 kHz to 20 MHz, highest
     - at most 1.5 dB
     - 0.752 dB
     - ff_hot
     - 0.75 dB
     - met
   * - as above, lowest
     - at least -1.5 dB
     - -0.164 dB
     - ss_hot
     - 1.34 dB
     - met
   * - as above under 30 mismatch samples at tt, highest / lowest
     - within ±1.5 dB
     - 1.103 / -0.323 dB
     - tt
     - 0.40 dB
     - met
   * - as above, 30 samples at every corner (own)
     - within ±1.5 dB
     - 1.339 / -0.759 dB
     - ff_hot / ss_cold
     - 0.16 dB
     - met
   * - code-0 pole, 30 samples at every corner (own)
     - at most 2 MHz
     - 1.980 MHz
     - ff_cold
     - 1.0%
     - met
   * - code-7 pole, 30 samples at every corner (own)
     - at least 8 MHz
     - 8.169 MHz
     - ss_hot
     - 2.1%
     - met
   * - low-pass gain at 100 kHz, worst code
     - within ±0.5 dB
     - -0.342 dB
     - ss_hot
     - 0.16 dB
     - met
   * - THD, 100 mVpp at 1 MHz, code 2
     - at most -40 dBc
     - -53.8 dBc
     - ss_hot
     - 13.8 dB
     - met
   * - supply current, worst code and mode
     - at most 2.4 mA
     - 2.006 mA
     - tt only
     - 16%
     - met
   * - power-down current
     - at most 2 uA
     - 0.015 uA
     - ff_hot
     - 1.99 uA
     - met
   * - wake-up to 3 degrees at 4 MHz
     - at most 5 us
     - 1.5 us
     - tt
     - 3.5 us
     - met
   * - start-up, 10 us supply ramp to 3 degrees (own)
     - at most 20 us
     - 8.0 us
     - ss_hot
     - 12 us
     - met
   * - buffer phase margin into 2 pF
     - at least 55 deg
     - 70.1 deg
     - ff_hot
     - 15.1 deg
     - met
   * - section loop phase margin at code 7 (own)
     - at least 55 deg
     - 70.1 deg
     - ff_hot
     - 15.1 deg
     - met
   * - translinear peaking to 1 GHz
     - at most 2 dB
     - 0.146 dB
     - ff_hot
     - 1.85 dB
     - met
   * - gm servo phase margin
     - at least 55 deg
     - 63.8 deg
     - ss_cold
     - 8.8 deg
     - met
   * - B at code 7, CCII's z on its input (own)
     - 2.640 to 2.693
     - 2.6437
     - ff_hot
     - 0.14%
     - met
   * - all-pass phase at 4 MHz, whole macro, tt
     - -102 to -80 deg
     - -88.8 deg
     - tt
     - 8.8 deg
     - met
   * - as above at every corner
     - -108 to -67 deg
     - -102.9 deg
     - ss_hot
     - 5.1 deg
     - met
   * - low-pass phase at 4 MHz, whole macro, tt
     - -52 to -40 deg
     - -44.0 deg
     - tt
     - 4.0 deg
     - met
   * - as above at every corner
     - -55 to -34 deg
     - -52.9 deg
     - ss_hot
     - 2.1 deg
     - met
   * - model's -90 degree frequency against the transistors, worst code
     - at most 5%
     - 0.32%
     - ff_hot
     - 4.7%
     - met
   * - input noise, 100 kHz to 10 MHz, .noise estimate (stretch)
     - at most 200 uVrms
     - 136.0 uVrms
     - ss_hot
     - 64 uVrms
     - met
   * - VOUT - VIN at DC, all-pass (own)
     - within ±20 mV
     - -68.1 mV
     - ff_hot
     - -48.1 mV
     - not met
   * - VOUT - VIN at DC, low-pass (own)
     - within ±20 mV
     - -90.3 mV
     - ff_hot
     - -70.3 mV
     - not met

The noise figure is a .noise estimate, referred to the source ahead of the
1 kOhm input resistor, whose own noise is included. The DC level of VOUT is
the x stage's: X sits at Y plus a PMOS follower's VSG less an NMOS output
device's VGS, and the two move apart with temperature and process. It runs
from +13.8 mV (ss_cold) to -68.1 mV (ff_hot) in all-pass mode and from +5.6 to
-90.3 mV in low-pass mode, -22.2 and -34.3 mV at tt. A following stage must
therefore be AC-coupled or tolerate that level.

6. Typical characteristics
==========================

The all-pass response at VOUT for every code at tt is shown below (model
bench's whole-macro AC, `signoff sim signoff/seatune.toml model --corner tt`,
extracted). The magnitude rises above the pole at the higher codes because
of the in-loop poles of the TA, the x-to-z path and the B amplifier.

.. image:: figures/allpass.png
   :width: 80%

The specification holds the all-pass magnitude at code 2. At the higher codes
the pole moves towards the in-loop lags and the lift above the pole grows, so
from code 5 up the magnitude leaves ±1.5 dB below 20 MHz at every corner. The
highest and lowest magnitude at VOUT from 100 kHz to 20 MHz at each code is
listed below in dB (model bench's whole-macro AC at the five corners in
`make model-sweep`, extracted).

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 0
     - -0.15 / -0.69
     - -0.17 / -0.73
     - -0.17 / -0.83
     - -0.14 / -0.90
     - -0.14 / -0.57
   * - 1
     - -0.12 / -0.16
     - -0.16 / -0.25
     - -0.16 / -0.38
     - -0.14 / -0.29
     - +0.15 / -0.14
   * - 2
     - +0.39 / -0.15
     - +0.24 / -0.16
     - +0.07 / -0.16
     - +0.31 / -0.14
     - +0.75 / -0.14
   * - 3
     - +0.90 / -0.15
     - +0.72 / -0.16
     - +0.50 / -0.16
     - +0.85 / -0.14
     - +1.35 / -0.14
   * - 4
     - +1.36 / -0.15
     - +1.16 / -0.16
     - +0.91 / -0.16
     - +1.32 / -0.14
     - +1.87 / -0.14
   * - 5
     - +1.78 / -0.15
     - +1.59 / -0.17
     - +1.30 / -0.16
     - +1.72 / -0.14
     - +2.33 / -0.14
   * - 6
     - +2.18 / -0.15
     - +2.02 / -0.17
     - +1.67 / -0.16
     - +2.07 / -0.14
     - +2.73 / -0.14
   * - 7
     - +2.52 / -0.15
     - +2.41 / -0.17
     - +2.01 / -0.16
     - +2.35 / -0.14
     - +3.06 / -0.14

The low-pass response at code 2 and tt is shown below, from the same run
(extracted) with the model's curve over it. The zero at about 25 MHz comes
from setting gm·Rx slightly below a, which cancels the loop's excess phase
near the pole.

.. image:: figures/lowpass.png
   :width: 80%

The -90 degree frequency at X against code at the five corners, and against
temperature at tt, ss and ff from the model sweep with the transistors'
corner points, is shown below (`make model-sweep`, extracted, model and
transistors).

.. image:: figures/pole_temperature.png
   :width: 100%

Wake-up at tt with a 4 MHz tone of 100 mVpp is shown below (`signoff sim
signoff/seatune.toml wake --corner tt`, extracted), once from O at VSS and
once from VDD. In power-down O and X are held at VIN, so both starts look
alike. VOUT dips while the x stage biases up after PD falls; the largest
excursion from the settled band is 365 mV at tt and runs from 3 mV (ss_cold)
to 938 mV (ff_cold) over the corners (wake bench, excursion_mv).

.. image:: figures/wake.png
   :width: 80%

7. Model
========

7.1 Equations
-------------

The model (seatune/model.py) solves the section's three node equations at
each frequency with the blocks' finite impedances:

.. code-block:: text

   CCII x port    i_x  = (V_X - a V_IN - v_nx) / Z_x
   node Z         i_in = (k_z i_x + i_nz) Y_bin / (Y_bin + Y_zo + s C_wz)
   node X         gm V_O - gm_n V_IN + i_nt = i_x + (Y_ta + Y_bi + s C_wx) V_X
   node O         (s C + s C_wo + Y_tp + Y_bo) V_O = -(B i_in + i_nb)
   buffer         V_OUT = A(f) (V_X + v_nb)

Each of gm, gm_n, a, Z_x, k_z and B carries two poles and a zero fitted to its
block run from 1 to 30 MHz, each admittance Y a conductance and a
capacitance, and A(f) is the buffer's block run as it stands. The blocks are
simulated one at a time, with their ports held at the operating point that the
whole macro's .op gives them at the corner and their bias ports held through
chokes, so that each block is biased by the servo and the bias bank as in the
section. The model bench (`python3 -m seatune.model bench`) runs the macro's
.op and AC at every code, the block runs and the block noise runs, and
compares the model's -90 degree frequency at X with the macro's.

7.2 Parameters
--------------

The model's parameters at the five corners are listed below (model bench,
`signoff sim signoff/seatune.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot`
in `make model-sweep`, extracted). The lag figures are the single pole with
the same phase slope at low frequency.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - gm (mS)
     - 0.542
     - 0.480
     - 0.513
     - 0.608
     - 0.577
   * - a, all-pass / low-pass
     - 0.984 / 0.979
     - 0.982 / 0.966
     - 0.982 / 0.976
     - 0.985 / 0.983
     - 0.985 / 0.979
   * - Rx, all-pass / low-pass (kOhm)
     - 3.43 / 1.65
     - 3.87 / 1.89
     - 3.60 / 1.72
     - 3.01 / 1.44
     - 3.22 / 1.57
   * - gm·Rx, all-pass / low-pass
     - 1.856 / 0.893
     - 1.856 / 0.909
     - 1.849 / 0.883
     - 1.829 / 0.878
     - 1.856 / 0.907
   * - x-to-z gain k_z, all-pass
     - 0.970
     - 0.967
     - 0.966
     - 0.973
     - 0.971
   * - B at code 0 / code 7
     - 0.333 / 2.666
     - 0.333 / 2.664
     - 0.333 / 2.664
     - 0.333 / 2.668
     - 0.333 / 2.667
   * - TA lag (MHz)
     - 115
     - 104
     - 115
     - 129
     - 116
   * - x-to-z lag, all-pass (MHz)
     - 116
     - 105
     - 110
     - 128
     - 122
   * - B amplifier lag, code 2 (MHz)
     - 248
     - 206
     - 284
     - 289
     - 209
   * - TA output resistance at X (MOhm)
     - 8.6
     - 7.9
     - 8.7
     - 8.4
     - 8.0
   * - B amplifier output resistance, code 7 (MOhm)
     - 1.69
     - 1.30
     - 1.53
     - 1.87
     - 1.81
   * - capacitor (pF)
     - 20.01
     - 22.02
     - 22.01
     - 18.01
     - 18.02

7.3 Agreement with the transistors
----------------------------------

The model's -90 degree frequency against the macro's, and its magnitude and
low-pass gain, are listed below (same runs, extracted). The error is the
largest over the eight codes.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - -90 degree error, worst code (%)
     - 0.28
     - 0.27
     - 0.25
     - 0.30
     - 0.32
   * - code-0 pole, model / transistors (MHz)
     - 1.438 / 1.442
     - 1.153 / 1.156
     - 1.241 / 1.245
     - 1.824 / 1.830
     - 1.697 / 1.702
   * - code-7 pole, model / transistors (MHz)
     - 10.54 / 10.54
     - 8.517 / 8.521
     - 9.172 / 9.181
     - 13.20 / 13.21
     - 12.31 / 12.32
   * - all-pass magnitude, code 2, highest, model / transistors (dB)
     - 0.372 / 0.388
     - 0.220 / 0.244
     - 0.056 / 0.067
     - 0.294 / 0.307
     - 0.725 / 0.752
   * - low-pass gain at 100 kHz, code 2, model / transistors (dB)
     - -0.191 / -0.190
     - -0.311 / -0.310
     - -0.220 / -0.219
     - -0.159 / -0.158
     - -0.186 / -0.185

The sweep over temperature (doc/records/model_sweep.txt) gives the poles at
every 10 C and every code at tt, ss and ff, with the transistors' at the same
points.

7.4 Distortion
--------------

The model's large-signal part (seatune/distortion.py) reduces each block to
its DC transfer curve, swept at the macro's operating point, and integrates
the section's one state, the voltage on O. It leaves out the conductances and
the in-loop poles, so its 4 MHz figures are rougher than its 1 MHz figures.
THD at VOUT in all-pass mode at tt is listed below (`make model-sweep`,
model, doc/records/model_thd.txt for every corner).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - code
     - 50 mVpp
     - 100 mVpp
     - 200 mVpp
     - 400 mVpp
     - 100 mVpp, 4 MHz
   * - 0
     - -48.5
     - -42.2
     - -35.5
     - -19.1
     - -31.7
   * - 2
     - -69.1
     - -63.0
     - -56.7
     - -50.0
     - -39.5
   * - 4
     - -79.2
     - -73.5
     - -67.2
     - -60.9
     - -47.0
   * - 7
     - -87.9
     - -82.4
     - -76.7
     - -70.2
     - -55.8

At 1 MHz the model reads 1.4 to 3.9 dB lower than the transistors at tt:
-59.1 dBc at code 2 and 100 mVpp, -40.8 dBc at code 0 and 100 mVpp, and
-46.7 dBc at code 2 and 400 mVpp (copies of the thd bench's deck at tt,
extracted). Distortion is highest at code 0, where the pole sits near the
1 MHz tone and the x terminal carries the most current. The THD row is held at
code 2. At code 0 a 100 mVpp tone gives -40.8 dBc at tt and -37.9 dBc at
ss_hot on the transistors (copy of the thd bench's deck at code 0, extracted),
so the section is not suited to -40 dBc at the lowest code. At code 0 and
400 mVpp the z current exceeds the B amplifier's input bias and the section
clips (model only, not run on transistors). The distortion runs did not
converge at ss_cold, where the sweep of the current forced into X failed at
-210 uA, and the record says so.

7.5 Noise
---------

The model's input noise sums the blocks' noise densities from their own
.noise runs (the TA's ZC current, the CCII's open x voltage and z current, the
B amplifier's OUT current with the bias bank that feeds it, and the buffer's
output), each taken as uncorrelated with the others, through the section's
equations, plus the 1 kOhm source. Integrated from 100 kHz to 10 MHz at code 2
it gives the figures below (model bench, .noise estimate), against the
noise bench's whole-macro .noise of the sign-off run, which covers tt, ss_hot
and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - input noise, uVrms
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - model, .noise estimate
     - 111.5
     - 135.0
     - 103.5
     - 92.0
     - 118.8
   * - whole macro, .noise estimate
     - 112.0
     - 136.0
     - not run
     - not run
     - 119.9

8. Power-down and wake-up
=========================

With PD high every gate is clamped off, every resistor string is opened and
VOUT is high impedance, and 0.015 uA or less flows at ff_hot. Transmission
gates in the TA hold O and X at VIN, so the capacitor node does not drift and
the section wakes balanced. After PD falls the section reaches 3 degrees of
its settled phase at 4 MHz within 1.5 us. The code and mode can be changed
under signal: code and mode steps under a 4 MHz tone settle within one period
(doc/records/code_step.txt). With IREF open the macro does not bias
(doc/records/iref_open.txt).

9. Voltage rating
=================

The kit rates VGS to 3.3 V for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more,
and every device whose gate or drain swings rail to rail has those lengths.
Operation from 3.3 to 3.6 V lies outside that rating, and so do the wake-up
and power-down edges: at 3.6 V every rail-to-rail device sees the supply, and
216 of 431 devices exceed 3.3 V at some instant (doc/records/soa.txt). The kit
gives no lifetime for a part run from 3.3 to 3.6 V, and this design claims
none.
