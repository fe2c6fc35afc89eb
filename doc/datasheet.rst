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
follows B/(R·C) rather than carrier mobility. A 169 Ohm resistor in series
with the capacitor cancels the lag of the conveyor's current path, so every
code is an all-pass. A unity-gain buffer drives VOUT into 2 pF and removes the
x stage's DC offset at DC only.

B is set by the code bits alone, through a switched current mirror of three
input units against one fixed and 1, 2 and 4 output units. The bias bank's
ISETB, (1 + code)·Iu, only supplies the DC balance at O, the current that the
enabled output units sink at rest.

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
             seatune_ref  --> BG (bias good) --> hold gates on O, X and VOUT
    VIN  --> seatune_level --> LVL (O and X),  seatune_level --> LVLO (VOUT)

The capacitors in spice/seatune_vdcc.spice and spice/seatune.spice stand for
the wiring between the cells and for the well junctions that extraction leaves
out. They are estimates, listed below, and stay until the whole macro is drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - net
     - estimate
     - stands for
   * - X
     - 65 fF
     - wiring between TA, CCII and buffer, and the wells of the body-tied
       x-stage devices (an isolated p-well and an n-well)
   * - Z
     - 25 fF
     - wiring from the CCII to the B amplifier's input
   * - O
     - 30 fF
     - wiring from the TA and the B amplifier to the capacitor
   * - VIN
     - 20 fF
     - wiring to the TA, the CCII and the level cells
   * - VOUT
     - 30 fF
     - wiring of the buffer's feedback
   * - ITA, IRX, ISETB, IBUF, IREFO, IGM
     - 20 fF each
     - bias lines between the bias bank, the servo and the core
   * - PDO, PDBO
     - 50 fF each
     - power-down lines to every cell
   * - LVL, LVLO, RDYB
     - 20 fF each
     - hold levels and the x stage's ready flag
   * - BG, BGB
     - 30 fF each
     - bias-good lines to the hold gates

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
results section), on the extracted core. The typical figure is the one at tt,
or the worst of 30 samples at tt. The worst figure is the worst over the
corners that its row covers, and the margin is the distance to the limit at
that corner. Rows marked "own" are the project's, added to the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 12 10

   * - characteristic
     - limit
     - typical (tt)
     - worst
     - corner
     - margin
     - status
   * - all-pass pole at X, code 0
     - at most 2 MHz
     - 1.402 MHz
     - 1.781 MHz
     - ff_cold
     - 0.219 MHz (10.9%)
     - met
   * - all-pass pole at X, code 7
     - at least 8 MHz
     - 10.64 MHz
     - 8.579 MHz
     - ss_hot
     - 0.579 MHz (7.2%)
     - met
   * - all-pass magnitude at VOUT, 100 kHz to 20 MHz, code 2, highest
     - at most 1.5 dB
     - -0.159 dB
     - 0.137 dB
     - ff_hot
     - 1.363 dB
     - met
   * - as above, lowest
     - at least -1.5 dB
     - -0.248 dB
     - -0.546 dB
     - ss_cold
     - 0.954 dB
     - met
   * - as above under 30 mismatch samples at tt, highest
     - at most 1.5 dB
     - 0.665 dB
     - 0.665 dB
     - tt sample 30
     - 0.835 dB
     - met
   * - as above under 30 mismatch samples at tt, lowest
     - at least -1.5 dB
     - -0.733 dB
     - -0.733 dB
     - tt sample 24
     - 0.767 dB
     - met
   * - code 2, 30 samples at every corner, highest (own)
     - at most 1.5 dB
     - 0.665 dB
     - 0.820 dB
     - ff_hot sample 30
     - 0.680 dB
     - met
   * - code 2, 30 samples at every corner, lowest (own)
     - at least -1.5 dB
     - -0.733 dB
     - -1.192 dB
     - ss_cold sample 24
     - 0.308 dB
     - met
   * - all-pass magnitude, every code, highest (own)
     - at most 1.5 dB
     - -0.141 dB
     - 0.550 dB
     - ff_hot
     - 0.950 dB
     - met
   * - all-pass magnitude, every code, lowest (own)
     - at least -1.5 dB
     - -0.254 dB
     - -0.794 dB
     - ss_cold
     - 0.706 dB
     - met
   * - every code, 30 samples at every corner, highest (own)
     - at most 1.5 dB
     - 0.665 dB
     - 1.047 dB
     - ff_hot sample 30
     - 0.453 dB
     - met
   * - every code, 30 samples at every corner, lowest (own)
     - at least -1.5 dB
     - -0.748 dB
     - -1.350 dB
     - ss_cold sample 24
     - 0.150 dB
     - met
   * - code-0 pole, 30 samples at every corner (own)
     - at most 2 MHz
     - 1.536 MHz
     - 1.979 MHz
     - ff_cold sample 13
     - 0.021 MHz (1.1%)
     - met
   * - code-7 pole, 30 samples at every corner (own)
     - at least 8 MHz
     - 10.05 MHz
     - 8.182 MHz
     - ss_hot sample 21
     - 0.182 MHz (2.3%)
     - met
   * - low-pass gain at 100 kHz, worst code
     - -0.5 to 0.5 dB
     - -0.226 dB
     - -0.374 dB
     - ss_hot
     - 0.126 dB
     - met
   * - THD, 100 mVpp at 1 MHz, code 2
     - at most -40 dBc
     - -58.44 dBc
     - -53.04 dBc
     - ss_hot
     - 13.04 dBc
     - met
   * - supply current, worst code and mode
     - at most 2.4 mA
     - 2.181 mA
     - 2.181 mA
     - tt
     - 0.219 mA (9.1%)
     - met
   * - power-down current
     - at most 2 uA
     - -0.00354 uA
     - 0.017 uA
     - ff_hot
     - 1.983 uA
     - met
   * - wake-up to 3 degrees at 4 MHz
     - at most 5 us
     - 1.500 us
     - 1.500 us
     - tt
     - 3.500 us
     - met
   * - VOUT outside its settled band after PD falls (own)
     - at most 100 mV
     - 31.86 mV
     - 150.0 mV
     - ff_hot
     - -49.95 mV
     - not met
   * - start-up, 10 us supply ramp to 3 degrees (own)
     - at most 20 us
     - 6.750 us
     - 8.000 us
     - ss_hot
     - 12.00 us
     - met
   * - buffer phase margin into 2 pF
     - at least 55 deg
     - 78.02 deg
     - 71.99 deg
     - ff_cold
     - 16.99 deg
     - met
   * - section loop phase margin at code 7 (own)
     - at least 55 deg
     - 86.64 deg
     - 82.71 deg
     - ff_hot
     - 27.71 deg
     - met
   * - translinear peaking to 1 GHz
     - at most 2 dB
     - 0.125 dB
     - 0.141 dB
     - ff_hot
     - 1.859 dB
     - met
   * - gm servo phase margin
     - at least 55 deg
     - 67.60 deg
     - 60.56 deg
     - ss_cold
     - 5.560 deg
     - met
   * - B at code 7, CCII's z on its input (own)
     - 2.64 to 2.693 A/A
     - 2.649 A/A
     - 2.645 A/A
     - ff_hot
     - 0.0045 A/A (0.2%)
     - met
   * - all-pass phase at 4 MHz, whole macro, tt
     - -102 to -80 deg
     - -90.27 deg
     - -90.27 deg
     - tt
     - 10.27 deg
     - met
   * - as above at every corner
     - -108 to -67 deg
     - -90.27 deg
     - -104.3 deg
     - ss_hot
     - 3.686 deg
     - met
   * - low-pass phase at 4 MHz, whole macro, tt
     - -52 to -40 deg
     - -44.66 deg
     - -44.66 deg
     - tt
     - 4.660 deg
     - met
   * - as above at every corner
     - -55 to -34 deg
     - -44.66 deg
     - -53.32 deg
     - ss_hot
     - 1.678 deg
     - met
   * - VOUT - VIN at DC, all-pass (own)
     - -20 to 20 mV
     - -0.061 mV
     - -3.303 mV
     - ss_cold
     - 16.70 mV
     - met
   * - VOUT - VIN at DC, low-pass (own)
     - -20 to 20 mV
     - -4.245 mV
     - -11.47 mV
     - ff_hot
     - 8.530 mV
     - met
   * - VOUT - VIN at DC, all-pass, 30 samples at tt (own)
     - -30 to 30 mV
     - -20.33 mV
     - -20.33 mV
     - tt sample 24
     - 9.670 mV
     - met
   * - model's -90 degree frequency against the transistors, worst code
     - at most 5 %
     - 0.292 %
     - 0.338 %
     - ff_hot
     - 4.662 %
     - met
   * - THD, stretch
     - at most -50 dBc
     - -58.44 dBc
     - -53.04 dBc
     - ss_hot
     - 3.045 dBc
     - met
   * - input noise, 100 kHz to 10 MHz, .noise estimate (stretch)
     - at most 200 uVrms
     - 118.5 uVrms
     - 143.6 uVrms
     - ss_hot
     - 56.42 uVrms
     - met

The noise figure is a .noise estimate, referred to the source ahead of the
1 kOhm input resistor, whose own noise is included. VOUT follows VIN within
-0.06 to -3.3 mV in all-pass mode and -4.2 to -11.5 mV in low-pass mode over
the corners, and within ±20.3 mV over 30 samples at tt, after the buffer's DC
correction (design note 26).

6. Typical characteristics
==========================

The all-pass response at VOUT for every code at tt is shown below (model
bench's whole-macro AC, `signoff sim signoff/seatune.toml model --corner tt`,
extracted, `make figures`). Every code is flat to 20 MHz, and above the
band the higher codes rise to about +2 dB near 80 MHz, where the lead zero
outruns the loop's lag.

.. image:: figures/allpass.png
   :width: 80%

The specification holds the all-pass magnitude at code 2, and the own rows
ap_mag_codes_hi and ap_mag_codes_lo hold every code. The lead resistor in
series with the capacitor cancels the lag of the conveyor's current path at
every code, so the highest and lowest magnitude at VOUT from 100 kHz to 20 MHz
stay within -0.79 and +0.55 dB. They are listed below in dB for each code and
corner (ap bench of the sign-off run named in the README, extracted).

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
     - -0.16 / -0.25
     - -0.19 / -0.37
     - -0.16 / -0.42
     - -0.14 / -0.46
     - -0.12 / -0.17
   * - 1
     - -0.16 / -0.23
     - -0.19 / -0.35
     - -0.15 / -0.47
     - -0.14 / -0.39
     - +0.03 / -0.17
   * - 2
     - -0.16 / -0.25
     - -0.19 / -0.36
     - -0.15 / -0.55
     - -0.14 / -0.35
     - +0.14 / -0.17
   * - 3
     - -0.16 / -0.23
     - -0.19 / -0.35
     - -0.15 / -0.60
     - -0.14 / -0.29
     - +0.27 / -0.17
   * - 4
     - -0.16 / -0.25
     - -0.19 / -0.39
     - -0.15 / -0.67
     - -0.14 / -0.27
     - +0.35 / -0.17
   * - 5
     - -0.16 / -0.25
     - -0.20 / -0.41
     - -0.15 / -0.73
     - -0.14 / -0.24
     - +0.42 / -0.17
   * - 6
     - -0.16 / -0.25
     - -0.20 / -0.41
     - -0.15 / -0.77
     - -0.13 / -0.20
     - +0.49 / -0.17
   * - 7
     - -0.14 / -0.24
     - -0.20 / -0.41
     - -0.15 / -0.79
     - -0.09 / -0.18
     - +0.55 / -0.17

The low-pass response at code 2 and tt is shown below, from the same run
(extracted) with the model's curve over it. The notch near 28 MHz comes
from setting gm·Rx slightly below a, which cancels the loop's excess phase
near the pole. Above it the lead resistor's zero lifts the response again, to
about -8 dB at 100 MHz, and at 20 MHz the low-pass response reads -15.4 dB
(ff_cold) to -26.1 dB (ss_hot).

.. image:: figures/lowpass.png
   :width: 80%

The -90 degree frequency at X against code at the five corners, and against
temperature at tt, ss and ff from the model sweep with the transistors'
corner points, is shown below (`make model-sweep`, extracted, model and
transistors), run again on the present design after the sign-off run.

.. image:: figures/pole_temperature.png
   :width: 100%

Wake-up at tt with a 4 MHz tone of 100 mVpp is shown below (`signoff sim
signoff/seatune.toml wake --corner tt`, extracted), once from O at VSS and
once from VDD. In power-down O, X and VOUT are held at VIN's DC level, so
both starts look alike. VOUT stays held until the bias-good signal releases
it, and a dip remains while the x stage biases up before that release
(section 8).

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
   node O         (s C / (1 + s Rz C) + s C_wo + Y_tp + Y_bo) V_O = -(B i_in + i_nb)
   buffer         V_OUT = A(f) (V_X + v_nb)

Each of gm, gm_n, a, Z_x, k_z and B carries two poles and a zero fitted to its
block run from 1 to 30 MHz, each admittance Y a conductance and a
capacitance, the capacitor a series Rz and C fitted to its own block run, and
A(f) is the buffer's block run as it stands. The blocks are
simulated one at a time, with their ports held at the operating point that the
whole macro's .op gives them at the corner and their bias ports held through
chokes, so that each block is biased by the servo and the bias bank as in the
section. The model bench (`python3 -m seatune.model bench`) runs the macro's
.op and AC at every code, the block runs and the block noise runs, and
compares the model's -90 degree frequency at X with the macro's.

7.2 Parameters
--------------

The model's parameters at the five corners are listed below (model bench of
the sign-off run named in the README, extracted). The lag figures are the single pole with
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
     - 0.558
     - 0.494
     - 0.528
     - 0.626
     - 0.595
   * - a, all-pass / low-pass
     - 0.984 / 0.979
     - 0.982 / 0.967
     - 0.982 / 0.976
     - 0.985 / 0.982
     - 0.985 / 0.980
   * - Rx, all-pass / low-pass (kOhm)
     - 3.53 / 1.72
     - 3.98 / 1.97
     - 3.71 / 1.79
     - 3.09 / 1.50
     - 3.30 / 1.63
   * - gm·Rx, all-pass / low-pass
     - 1.966 / 0.957
     - 1.966 / 0.973
     - 1.959 / 0.947
     - 1.936 / 0.940
     - 1.964 / 0.970
   * - x-to-z gain k_z, all-pass
     - 0.970
     - 0.966
     - 0.966
     - 0.972
     - 0.970
   * - B at code 0 / code 7
     - 0.333 / 2.666
     - 0.333 / 2.664
     - 0.333 / 2.664
     - 0.333 / 2.667
     - 0.333 / 2.667
   * - TA lag (MHz)
     - 119
     - 107
     - 119
     - 133
     - 120
   * - x-to-z lag, all-pass (MHz)
     - 115
     - 105
     - 110
     - 127
     - 122
   * - B amplifier lag, code 2 (MHz)
     - 242
     - 200
     - 278
     - 282
     - 204
   * - TA output resistance at X (MOhm)
     - 8.3
     - 7.6
     - 8.4
     - 8.2
     - 7.7
   * - B amplifier output resistance, code 7 (MOhm)
     - 1.69
     - 1.29
     - 1.53
     - 1.87
     - 1.81
   * - capacitor (pF)
     - 20.02
     - 22.02
     - 22.01
     - 18.02
     - 18.03
   * - lead resistor Rz (Ohm)
     - 169
     - 188
     - 184
     - 152
     - 155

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
     - 0.29
     - 0.29
     - 0.27
     - 0.32
     - 0.34
   * - code-0 pole, model / transistors (MHz)
     - 1.398 / 1.402
     - 1.120 / 1.124
     - 1.205 / 1.208
     - 1.776 / 1.781
     - 1.653 / 1.659
   * - code-7 pole, model / transistors (MHz)
     - 10.61 / 10.64
     - 8.561 / 8.576
     - 9.240 / 9.260
     - 13.37 / 13.4
     - 12.42 / 12.45
   * - all-pass magnitude, code 2, highest, model / transistors (dB)
     - -0.159 / -0.159
     - -0.195 / -0.194
     - -0.154 / -0.154
     - -0.143 / -0.143
     - 0.112 / 0.137
   * - low-pass gain at 100 kHz, code 2, model / transistors (dB)
     - -0.202 / -0.206
     - -0.332 / -0.342
     - -0.211 / -0.213
     - -0.164 / -0.165
     - -0.216 / -0.223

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
model, doc/records/model_thd.txt for every corner). These runs were not made
again for the present design and show the design before the lead resistor;
the thd row of the sign-off reads -58.4 dBc at tt and -53.0 dBc at ss_hot on
the transistors.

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
     - 117.7
     - 142.4
     - 109.0
     - 97.4
     - 126.1
   * - whole macro, .noise estimate
     - 118.5
     - 143.6
     - not run
     - not run
     - 127.2

8. Power-down and wake-up
=========================

With PD high every gate is clamped off and every resistor string is opened.
Transmission gates hold O and X at LVL and VOUT at LVLO, each VIN low-passed
through about 5 kOhm of rppd by a seatune_level cell, which draws no supply
current. The capacitor node therefore does not drift, and a powered-down
section loads VIN with about 5 kOhm in series with the held capacitance
rather than with 20 pF directly. After PD falls the gates stay closed until
the bias-good signal BG rises. BG compares a copy of the gm servo's replica
branch with 0.9 of its own target, waits for the x stage's cascode bias, and
is forced low in power-down. It has no hysteresis, because both forms that
were tried left the awake operating point without convergence (design
note 27). After PD falls the section reaches 3 degrees of its settled phase
at 4 MHz within 1.5 us. The code and mode can be changed
under signal: the phase of a 4 MHz tone settles within one period of 0.25 us
after every code and mode step at the five corners, with VOUT up to 86.7 mV
from its mean before the step, the tone included, at ff_hot
(doc/records/code_step.txt, ``make code-step``, extracted core). After a mode
change VOUT's DC level, which differs between the modes, settles through the
buffer's DC correction, more slowly than the tone's phase. With IREF open the
macro does not bias (doc/records/iref_open.txt, ``make iref-open``, extracted
core): the hold gates keep O within 1 mV of VIN's DC level whether O starts at
VSS or at VDD, and the macro draws 6.7 to 113 uA. At ff_hot from O at VDD,
VOUT ends at 2.81 V and VIN sits 107 mV above its source behind 1 kOhm.

9. Voltage rating
=================

The kit rates VGS to 3.3 V for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more,
and every device whose gate or drain swings rail to rail has those lengths.
Operation from 3.3 to 3.6 V lies outside that rating, and so do the wake-up
and power-down edges: at 3.6 V every rail-to-rail device sees the supply, and
260 of 487 devices exceed 3.3 V at some instant (doc/records/soa.txt). At
ss_cold the bias bank's IRX and ITA mirror units reach 3.60 V of VDS on a
3.0 V supply as the holds release during wake-up, a node about 0.6 V below
VSS whose cause has not been traced. The kit
gives no lifetime for a part run from 3.3 to 3.6 V, and this design claims
none.
