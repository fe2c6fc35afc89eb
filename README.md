# seatune

seatune is a first-order section for the receive path of an auxiliary management channel, built
as an analog hard macro on IHP SG13G2 with sg13_hv devices only. It runs from 3.0 to 3.6 V over
-40 to 105 C. In all-pass mode it trims phase with a pole programmable from 2 to 8 MHz, and in
low-pass mode it filters ahead of a slicer. The mode changes a bias current only, never the signal
path. The core is a z-copy controlled-gain voltage differencing current conveyor (ZC-CG-VDCC)
after "Z-Copy Controlled-Gain Voltage Differencing Current Conveyor: Advanced Possibilities in
Direct Electronic Control of First-Order Filter" (Section II), with one grounded 20 pF capacitor
and a transfer function

    K(s) = (B·gm - sC·(Rx·gm - 1)) / (B·gm + sC)

Setting gm·Rx near 2 gives the all-pass and gm·Rx near 1 the low-pass, and B = (1 + code)/3 moves
the pole. In low-pass mode gm·Rx is set slightly below the follower gain a, which places a zero at
about twelve times the pole to cancel the loop's excess phase. Above that zero the low-pass response
flattens, at -17 dB (ff_cold) to -35 dB (ss_hot) at 20 MHz in the lp bench on the schematic
netlists (`signoff sim signoff/seatune.toml lp --corner C` at the five corners).

## 1. Blocks

The signal path and the bias are drawn below.

```
          +------------------ seatune_ta -------------------+
 VIN --+->| INN                                          ZC |--> X --+--> seatune_buf --> VOUT
       |  | INP     i = gm·(V(O) - V(VIN))                  |        |                     2 pF
       |  +-------------------------------------------------+        |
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

 IREF --> seatune_bias --> IREFO --> seatune_ref (gm servo) --> IGM --> seatune_bias
          seatune_bias --> ITA (TA tail), IRX (two states), ISETB ((1 + code)·Iu), IBUF
```

The gm servo holds gm at k/(k'·R) of an rppd resistor, so the pole follows B/(R·C) rather than
mobility. Both states of the x-stage current and the TA tail are copied from the servo's output.

B is a ratio of device counts in a class-A NMOS current mirror, not the translinear adjustable
current amplifier that the specification names. Trial translinear cells whose gain was set by a
ratio of bias currents missed B at code 0 by +4 to +58% and at code 7 by -9 to -37% over the
corners, against the ±2% that the pole window allows. The mirror has three input units against one
fixed and 1, 2 and 4 switched output units. Each group of output units has a cascode of its own, so
every unit drain sits at the input diodes' VDS whatever the code, and a disabled group's drain
current is steered to a dump node.

Both TA mirrors are wide-swing cascodes, so the z-copy output keeps its resistance at 3.0 V and
105 C. In power-down, transmission gates in the TA hold O and X at VIN, so the section wakes
balanced, and a 3 pF capacitor on the TA's bias line lets the x stage bias up first.

The cells and their ports are listed below. Bias currents are named by the direction in which
they flow at the port, and PD and PDB are the bias bank's buffered power-down pair.

| cell | contents | ports |
|------|----------|-------|
| seatune_ta | NMOS pair, gain-2 wide-swing cascode mirrors, z-copy output, power-down gates holding O and X at VIN | VDD VSS INP INN ZC ITA (sink) PD PDB |
| seatune_ccii | class-AB x stage with bodies at sources, x current copied to Z | VDD VSS Y X Z IRX (sink) PD PDB |
| seatune_camp | B amplifier (class-A mirror), 3 input units against 1 + code output units, a cascode per group | VDD VSS IN OUT ISETB (sink) B0 B1 B2 PD PDB |
| seatune_cap | 20 pF as four 5 pF cap_cmim units | TOP VSS |
| seatune_ref | gm servo, replica pair across an rppd drop | VDD VSS IIN IGM EAO TG PD PDB |
| seatune_bias | cascode mirrors, code and mode steering, pin drivers | VDD VSS IREF IGM B0 B1 B2 LP PD ITA IRX ISETB IBIN IBUF IREFO PDO PDBO BO0 BO1 BO2 |
| seatune_buf | two-stage Miller buffer, NMOS input pair | VDD VSS INP INN OUT IB (sink) PD PDB |
| seatune_vdcc | SPICE: TA, CCII and B amplifier | VDD VSS VIN X O Z ITA IRX ISETB B0 B1 B2 PD PDB |
| seatune | SPICE: the macro | VDD VSS VIN VOUT IREF B0 B1 B2 LP PD |

The buffer is wired as a follower at the macro level (INN to OUT). The servo's error amplifier
output EAO and the replica tail gate TG are joined at the macro level, and the B amplifier's input
bias IBIN is fed from the bias bank into the CCII's Z node.

The conveyor core (seatune_ta, seatune_ccii, seatune_camp) is drawn in Magic by layout/core.tcl
and one short script a cell, which place the kit's generated devices in rows in a matching order
and wire them with straight metal. The CCII's translinear loop is drawn as common-centroid groups
with dummies, and its body-tied NMOS sit in isolated p-wells over a deep n-well. The TA's input
pair is drawn A B B A, its mirrors interdigitated, and the B amplifier's units form one
common-centroid row with dummies at both ends. The capacitor, servo, bias bank and buffer stay
schematic with estimated wire loads. The drawn core is shown below (doc/figures/core_layout.png,
made from the GDS by tools/layout_png.py).

![drawn conveyor core](doc/figures/core_layout.png)

## 2. Pins

The macro's pins are listed below. The digital pins swing to VDD.

| pin  | direction | function |
|------|-----------|----------|
| VDD  | supply    | 3.0 to 3.6 V |
| VSS  | supply    | ground |
| VIN  | input     | signal, DC at VDD/2, a gate |
| VOUT | output    | section output, drives 2 pF, DC level as in section 3 |
| IREF | input     | 10 uA reference current into a diode to VSS |
| B0, B1, B2 | input | pole code, B = (1 + code)/3 |
| LP   | input     | 1 selects low-pass, 0 all-pass |
| PD   | input     | 1 powers down, Schmitt input with a weak pull-up |

In power-down every gate is clamped off and VOUT is high impedance. The capacitor node O and the
section output X are held at VIN. The wake bench still starts O at VSS and at VDD. The kit rates VGS to 3.3 V, so operation from 3.3 to 3.6 V lies outside that rating, although
devices whose gate or drain swings rail to rail use L of 0.6 um (NMOS) and 0.5 um (PMOS) or more.

## 3. Results

The table below holds the figures of the last sign-off run, `signoff run signoff/seatune.toml`,
on the schematic netlists with estimated wire loads. Each figure is the worst over the corners
that its row covers, and the corner is named. No figure comes from an extracted layout or from
the model yet.

| row | figure | limit | worst | where | status |
|-----|--------|-------|-------|-------|--------|
| ap_pole_code0 | all-pass -90 degree frequency, code 0 | at most 2 MHz | 1.890 MHz | ff_cold | met |
| ap_pole_code7 | all-pass -90 degree frequency, code 7 | at least 8 MHz | 8.726 MHz | ss_hot | met |
| ap_mag_hi | all-pass magnitude, 100 kHz to 20 MHz, highest | at most 1.5 dB | 0.630 dB | ff_hot | met |
| ap_mag_lo | all-pass magnitude, 100 kHz to 20 MHz, lowest | at least -1.5 dB | -0.160 dB | ss_hot | met |
| ap_mag_hi_mc | as ap_mag_hi, 30 mismatch samples at tt | at most 1.5 dB | 1.131 dB | tt sample 22 | met |
| ap_mag_lo_mc | as ap_mag_lo, 30 mismatch samples at tt | at least -1.5 dB | -0.634 dB | tt sample 28 | met |
| ap_mag_hi_mc_corners | as ap_mag_hi, 30 samples at every corner (own row) | at most 1.5 dB | 1.219 dB | ff_hot sample 22 | met |
| ap_mag_lo_mc_corners | as ap_mag_lo, 30 samples at every corner (own row) | at least -1.5 dB | -1.161 dB | ss_cold sample 28 | met |
| lp_gain | low-pass gain at 100 kHz, worst code | within ±0.5 dB | -0.388 dB | ss_hot | met |
| thd | THD, 100 mVpp at 1 MHz, code 2 | at most -40 dBc | -54.60 dBc | ss_hot | met |
| idd_active | supply current awake, worst code and mode | at most 2.4 mA | 2.056 mA | tt only | met |
| idd_pd | supply current powered down | at most 2 uA | 0.015 uA | ff_hot | met |
| wake | wake-up to 3 degrees at 4 MHz | at most 5 us | 1.75 us | tt | met |
| buf_pm | buffer phase margin into 2 pF | at least 55 deg | 69.8 deg | ff_cold | met |
| tl_peak | translinear transfer peaking to 1 GHz | at most 2 dB | 0.072 dB | ff_hot | met |
| servo_pm | gm servo phase margin | at least 55 deg | 81.4 deg | ss_cold | met |
| job_typ | whole macro, all-pass phase at 4 MHz | -102 to -80 deg | -87.0 deg | tt only | met |
| job_corners | as job_typ at every corner | -108 to -67 deg | -72.8 deg | ff_cold | met |
| job_lp_typ | whole macro, low-pass phase at 4 MHz | -52 to -40 deg | -43.4 deg | tt only | met |
| job_lp_corners | as job_lp_typ at every corner | -55 to -34 deg | -35.9 deg | ff_cold | met |
| model_f90 | model against transistors, -90 degree frequency | at most 5% | not measured | | pending |
| thd_stretch | THD, stretch | at most -50 dBc | -54.60 dBc | ss_hot | met |
| noise_stretch | input noise, 100 kHz to 10 MHz, .noise estimate | at most 200 uVrms | 137.0 uVrms | ss_hot | met |

The verdict of that run is SIGNOFF OPEN. The model row has no bench yet, and it stands in
signoff/pending with the parts not built yet (the drawn core, the model, the planted faults and the
datasheet), with the runs not made yet and one budget of the plan still missed: the y-to-x gain a
reads 0.960 in the low-pass state at ss_hot, below 0.97, in a scratch copy of the tl deck (design
note 13). The design notes (doc/design_notes.rst) keep the failures met on the way, with their
causes and fixes.

## 4. Use

The sign-off tool `signoff` must be on PATH, with the kit under `$PDK_ROOT`, ngspice 45 and
xschem. Only a verdict of SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that
every failing item stands in signoff/pending, which CI prints.

The typical characterisation runs every bench once at tt (figures in build/typ/):

    make typ

The tests and the sign-off, as CI runs them:

    make check

One bench at one corner, while designing:

    make sim BENCH=ap CORNER=ss_hot

## 5. Files

The project is laid out as follows.

| path | contents |
|------|----------|
| cells/ | xschem leaf cells and symbols (seatune_ta, seatune_ccii, seatune_camp, seatune_cap, seatune_ref, seatune_bias, seatune_buf) |
| spice/ | seatune_vdcc (TA, CCII and B amplifier) and seatune (the macro), written by hand |
| benches/ | ngspice testbenches, one per sign-off figure group |
| seatune/ | measurement code that the benches' post commands run |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ |
| tools/ | generators of the regular schematics (seatune_bias, seatune_ref) and of the symbols |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review record and design notes |

The schematics of seatune_bias and seatune_ref are typed out by tools/bias_schematic.py and
tools/ref_schematic.py (`make schematics`) through the sheet writer tools/sheet.py, and every symbol
by tools/make_symbol.py (`make symbols`). The other cells and both SPICE
files are written by hand.
