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
flattens, at -15.4 dB (ff_cold) to -26.1 dB (ss_hot) at 20 MHz in the lp bench of the sign-off
run in section 3.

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
current is steered to a dump node. The code bits set B through this switched mirror alone. ISETB,
(1 + code)·Iu from the bias bank, only supplies the DC balance at O: a PMOS mirror sources into O
the current that the enabled output units sink at rest.

Both TA mirrors are wide-swing cascodes, so the z-copy output keeps its resistance at 3.0 V and
105 C. A 169 Ohm rppd resistor in series with the 20 pF places a zero that cancels the lag of the
x-to-O path, so every code is an all-pass and gm·Rx sits at about 2a.

The buffer removes the x stage's DC offset (VSG of the PMOS follower less VGS of the NMOS output
device). Two stacked half-scale replicas of the x stage, on a divider near VDD/2 and biased from
the CCII's own IRX line, drive a half-size auxiliary input pair in parallel with the buffer's
input pair through a low-pass near 80 kHz, so VOUT settles at X less the offset. The auxiliary
gates carry no signal and add no node inside the buffer's loop.

In power-down, transmission gates hold O, X and VOUT at LVL, VIN low-passed through about 5 kOhm
by seatune_level. After PD falls they stay closed until a bias-good signal BG from the servo
rises, once the servo's replica carries 0.9 of its own target and the x stage's bias is up. The
x stage's gates N1 and N2 rest on X in power-down, the buffer's output sink follows its bias
through 100 kOhm, and a 3 pF capacitor on the TA's bias line lets the x stage bias up first.

The cells and their ports are listed below. Bias currents are named by the direction in which
they flow at the port, and PD and PDB are the bias bank's buffered power-down pair.

| cell | contents | ports |
|------|----------|-------|
| seatune_ta | NMOS pair, gain-2 wide-swing cascode mirrors, z-copy output, gates holding O and X at LVL until BG | VDD VSS INP INN ZC ITA (sink) PD PDB LVL BG BGB |
| seatune_ccii | class-AB x stage with bodies at sources, x current copied to Z, ready flag | VDD VSS Y X Z IRX (sink) PD PDB RDYB |
| seatune_camp | B amplifier (class-A mirror), 3 input units against 1 + code output units, a cascode per group | VDD VSS IN OUT ISETB (sink) B0 B1 B2 PD PDB |
| seatune_cap | 20 pF as four 5 pF cap_cmim units behind the lead resistor | TOP VSS |
| seatune_ref | gm servo, replica pair across an rppd drop, bias-good comparator | VDD VSS IIN IGM EAO TG PD PDB BG BGB RDYB |
| seatune_bias | cascode mirrors, code and mode steering, pin drivers | VDD VSS IREF IGM B0 B1 B2 LP PD ITA IRX ISETB IBIN IBUF IREFO PDO PDBO BO0 BO1 BO2 |
| seatune_buf | two-stage Miller buffer, NMOS input pair, DC level correction, output hold | VDD VSS INP INN OUT IB (sink) PD PDB IRX LVL BG BGB |
| seatune_level | VIN low-passed to the hold level | VIN LVL VSS |
| seatune_vdcc | SPICE: TA, CCII and B amplifier | VDD VSS VIN X O Z ITA IRX ISETB B0 B1 B2 PD PDB LVL BG BGB RDYB |
| seatune | SPICE: the macro | VDD VSS VIN VOUT IREF B0 B1 B2 LP PD |

The buffer is wired as a follower at the macro level (INN to OUT). The servo's error amplifier
output EAO and the replica tail gate TG are joined at the macro level, and the B amplifier's input
bias IBIN is fed from the bias bank into the CCII's Z node.

The conveyor core (seatune_ta, seatune_ccii, seatune_camp) is drawn in Magic by layout/core.tcl
and one short script a cell, which place the kit's generated devices in rows in a matching order
and wire them with straight metal. The CCII's translinear loop is drawn as common-centroid groups
with dummies, and its body-tied NMOS sit in isolated p-wells over a deep n-well. The TA's input
pair is drawn A B B A, its mirrors interdigitated, and the B amplifier's units form one
common-centroid row with dummies at both ends. The capacitor, servo, bias bank, buffer and level
cell stay schematic with estimated wire loads. The drawn core is shown below (doc/figures/core_layout.png,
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

In power-down every gate is clamped off, and O, X and VOUT are held at LVL, the DC level of VIN
low-passed through about 5 kOhm, which draws no supply current. A powered-down section therefore
loads VIN with about 5 kOhm in series with the held capacitance. The wake bench still starts O at
VSS and at VDD one microsecond before PD falls. Section 3 states
what operation from 3.3 to 3.6 V means against the kit's rating.

The macro has no clocked logic. The code bits, LP and PD drive transistor-level inverters and
steering switches in the bias bank, which every bench simulates. There is therefore no
SystemVerilog, no Icarus reset test, no OpenROAD flow and no logic fault in this macro.

## 3. Results

The table below holds the figures of the last sign-off run, `signoff run signoff/seatune.toml`
as `.ci/run` made it on a clean clone of commit d223ece with an empty HOME (exit 0, 150 tests passed, 35 min 0 s on 8 cores, 254.6 core-minutes of user time). Every
bench ran the conveyor core (seatune_ta, seatune_ccii, seatune_camp) from its extracted layout,
with capacitance only, and the other blocks from their schematics with estimated wire loads.
Only model_f90 reads the model, against the transistors. The typical column is the figure at tt,
or the worst of the 30 samples at tt for a mismatch row. The worst column is the worst over the
corners that the row covers, and the margin is the distance to the limit there.

| row | figure | limit | typical (tt) | worst | where | margin | status |
|-----|--------|-------|--------------|-------|-------|--------|--------|
| ap_pole_code0 | all-pass -90 degree frequency, code 0 | at most 2 MHz | 1.402 MHz | 1.781 MHz | ff_cold | 0.219 MHz (10.9%) | met |
| ap_pole_code7 | all-pass -90 degree frequency, code 7 | at least 8 MHz | 10.64 MHz | 8.579 MHz | ss_hot | 0.579 MHz (7.2%) | met |
| ap_mag_hi | all-pass magnitude, 100 kHz to 20 MHz, code 2, highest | at most 1.5 dB | -0.159 dB | 0.137 dB | ff_hot | 1.363 dB | met |
| ap_mag_lo | as ap_mag_hi, lowest | at least -1.5 dB | -0.248 dB | -0.546 dB | ss_cold | 0.954 dB | met |
| ap_mag_hi_mc | as ap_mag_hi, 30 mismatch samples at tt | at most 1.5 dB | 0.665 dB | 0.665 dB | tt sample 30 | 0.835 dB | met |
| ap_mag_lo_mc | as ap_mag_lo, 30 mismatch samples at tt | at least -1.5 dB | -0.733 dB | -0.733 dB | tt sample 24 | 0.767 dB | met |
| ap_mag_hi_mc_corners | as ap_mag_hi, 30 samples at every corner (own) | at most 1.5 dB | 0.665 dB | 0.820 dB | ff_hot sample 30 | 0.680 dB | met |
| ap_mag_lo_mc_corners | as ap_mag_lo, 30 samples at every corner (own) | at least -1.5 dB | -0.733 dB | -1.192 dB | ss_cold sample 24 | 0.308 dB | met |
| ap_mag_codes_hi | all-pass magnitude, every code, highest (own) | at most 1.5 dB | -0.141 dB | 0.550 dB | ff_hot | 0.950 dB | met |
| ap_mag_codes_lo | all-pass magnitude, every code, lowest (own) | at least -1.5 dB | -0.254 dB | -0.794 dB | ss_cold | 0.706 dB | met |
| ap_mag_codes_hi_mc_corners | as ap_mag_codes_hi, 30 samples at every corner (own) | at most 1.5 dB | 0.665 dB | 1.047 dB | ff_hot sample 30 | 0.453 dB | met |
| ap_mag_codes_lo_mc_corners | as ap_mag_codes_lo, 30 samples at every corner (own) | at least -1.5 dB | -0.748 dB | -1.350 dB | ss_cold sample 24 | 0.150 dB | met |
| ap_pole_code0_mc_corners | as ap_pole_code0, 30 samples at every corner (own) | at most 2 MHz | 1.536 MHz | 1.979 MHz | ff_cold sample 13 | 0.021 MHz (1.1%) | met |
| ap_pole_code7_mc_corners | as ap_pole_code7, 30 samples at every corner (own) | at least 8 MHz | 10.05 MHz | 8.182 MHz | ss_hot sample 21 | 0.182 MHz (2.3%) | met |
| lp_gain | low-pass gain at 100 kHz, worst code | -0.5 to 0.5 dB | -0.226 dB | -0.374 dB | ss_hot | 0.126 dB | met |
| thd | THD, 100 mVpp at 1 MHz, code 2 | at most -40 dBc | -58.44 dBc | -53.04 dBc | ss_hot | 13.04 dBc | met |
| idd_active | supply current awake, worst code and mode | at most 2.4 mA | 2.181 mA | 2.181 mA | tt | 0.219 mA (9.1%) | met |
| idd_pd | supply current powered down | at most 2 uA | -0.00354 uA | 0.017 uA | ff_hot | 1.983 uA | met |
| wake | wake-up to 3 degrees at 4 MHz | at most 5 us | 1.500 us | 1.500 us | tt | 3.500 us | met |
| wake_excursion | VOUT outside its settled band after PD falls (own) | at most 100 mV | 31.86 mV | 150.0 mV | ff_hot | -49.95 mV | pending |
| startup | supply ramp of 10 us to 3 degrees at 4 MHz (own) | at most 20 us | 6.750 us | 8.000 us | ss_hot | 12.00 us | met |
| buf_pm | buffer phase margin into 2 pF | at least 55 deg | 78.02 deg | 71.99 deg | ff_cold | 16.99 deg | met |
| loop_pm | the section's own loop at code 7, broken at O (own) | at least 55 deg | 86.64 deg | 82.71 deg | ff_hot | 27.71 deg | met |
| tl_peak | translinear transfer peaking to 1 GHz | at most 2 dB | 0.125 dB | 0.141 dB | ff_hot | 1.859 dB | met |
| servo_pm | gm servo phase margin | at least 55 deg | 67.60 deg | 60.56 deg | ss_cold | 5.560 deg | met |
| b_code7 | B at code 7 with the CCII's z output on its input (own) | 2.64 to 2.693 A/A | 2.649 A/A | 2.645 A/A | ff_hot | 0.0045 A/A (0.2%) | met |
| job_typ | whole macro, all-pass phase at 4 MHz | -102 to -80 deg | -90.27 deg | -90.27 deg | tt | 10.27 deg | met |
| job_corners | as job_typ at every corner | -108 to -67 deg | -90.27 deg | -104.3 deg | ss_hot | 3.686 deg | met |
| job_lp_typ | whole macro, low-pass phase at 4 MHz | -52 to -40 deg | -44.66 deg | -44.66 deg | tt | 4.660 deg | met |
| job_lp_corners | as job_lp_typ at every corner | -55 to -34 deg | -44.66 deg | -53.32 deg | ss_hot | 1.678 deg | met |
| dc_level_ap | VOUT - VIN at DC, all-pass (own) | -20 to 20 mV | -0.061 mV | -3.303 mV | ss_cold | 16.70 mV | met |
| dc_level_lp | VOUT - VIN at DC, low-pass (own) | -20 to 20 mV | -4.245 mV | -11.47 mV | ff_hot | 8.530 mV | met |
| dc_level_ap_mc | VOUT - VIN at DC, all-pass, 30 samples at tt (own) | -30 to 30 mV | -20.33 mV | -20.33 mV | tt sample 24 | 9.670 mV | met |
| model_f90 | model against transistors, -90 degree frequency, worst of eight codes | at most 5 % | 0.292 % | 0.338 % | ff_hot | 4.662 % | met |
| thd_stretch | THD, stretch | at most -50 dBc | -58.44 dBc | -53.04 dBc | ss_hot | 3.045 dBc | stretch, met |
| noise_stretch | input noise, 100 kHz to 10 MHz, .noise estimate | at most 200 uVrms | 118.5 uVrms | 143.6 uVrms | ss_hot | 56.42 uVrms | stretch, met |

The verdict of that run is SIGNOFF OPEN, with wake_excursion the only failing row, and each drawn
cell's own configuration (signoff/seatune_ta.toml, seatune_ccii.toml, seatune_camp.toml) ends in
SIGNOFF PASS in the same run: zero DRC errors, an LVS match, and its block row on the extracted
netlist. The planted layout fault (every guard ring tied to its rail) is caught by LVS of
seatune_ccii. The two planted circuit faults of signoff/seatune.toml are caught by their rows:
the x stage's NMOS bodies returned to VSS drop a to about 0.82 and fail lp_gain (and move the
model's a, Rx and gm·Rx), and B1 and B2 crossed at the bias bank's instance run code 2 as code 4
and fail job_typ. The own layout-rule rows read an LU.b margin of 18.1 um or more and no line
wide enough for the wide-line spacing rules in any drawn cell.

Every code is now an all-pass. Over the eight codes the magnitude at VOUT stays within -0.79 dB
(ss_cold, code 7) and +0.55 dB (ff_hot, code 7) at the five corners, and within -1.35 and
+1.05 dB over 30 samples at every corner. The spread left is that of the transistor lag against
Rz·C over the corners: ff_hot stays a little under-cancelled and ss_cold a little over-cancelled
(design note 25).

Four rows are met by a thin margin. The code-0 pole over the samples at ff_cold and the code-7
pole at ss_hot leave 1.1% and 2.3%, against 1.0% and 2.1% before this design. The five corners
and 30 samples fill the window to within about 3.4%, so the 5% at each end that was aimed at is
out of reach with C at 20 pF, and the servo's target places the two margins as shown. The lowest
magnitude over every code under the samples at ss_cold leaves 0.15 dB. B at code 7 sits 0.2%
above its lower bound at ff_hot (design note 14).

wake_excursion stands in signoff/pending. VOUT stays held at VIN's DC level until the bias-good
signal releases it, but before that release, as IRX arrives, the x stage's pull-down gate N2
leads N1 by about 40 ns and drags X, and with it the held nodes, by up to 150 mV at ff_hot and
146 mV at ss_cold (design note 27). Eight attempts are recorded there.

Further figures of the same run are listed below.

| figure | value | run |
|--------|-------|-----|
| VOUT - VIN at DC, all-pass | -0.06 mV (tt) to -3.30 mV (ss_cold) | ap bench |
| VOUT - VIN at DC, low-pass | -4.2 mV (tt) to -11.5 mV (ff_hot) | lp bench |
| largest VOUT excursion from its settled band after PD falls | 31.9 mV (tt), 71.0 (ss_hot), 145.9 (ss_cold), 85.3 (ff_cold), 150.0 mV (ff_hot) | wake bench, excursion_mv |
| low-pass response at 20 MHz, code 2 | -15.4 dB (ff_cold) to -26.1 dB (ss_hot), -19.4 dB at tt | lp bench |
| y-to-x gain a, all-pass and low-pass states | 0.982 to 0.985, and 0.967 (ss_hot) to 0.983 | tl bench |
| gm·Rx, all-pass and low-pass states | 1.940 (ff_cold) to 1.970, and 0.940 to 0.974 | tl bench |

The low-pass response flattens above a zero, at -15.4 dB at ff_cold, because gm·Rx sits below a
in low-pass mode and the lead resistor adds a zero of its own. The plan asks a of 0.97 or more,
and the low-pass state reads 0.967 at ss_hot (design note 20).

The runs too long for CI are recorded in doc/records/, each with the command that made it, on the
extracted core. At the six crossings of the ranges no locked row is missed, and no biased device of
the signal path comes within 50 mV of triode (crossings.txt). The next two records were made on
the circuits of commit 1045325, the design of section 3 with the lead zero, the DC correction and
the power-down hold. With IREF open the macro does not bias (iref_open.txt, tt, ss_cold and
ff_hot, O started at VSS and at VDD). The hold gates keep O within 1 mV of VIN's DC level from
either start, and the macro draws 6.7 to 113 uA. The two starts do not end alike: at ff_hot from O
at VDD, VOUT ends at 2.81 V against 1.80 V and VIN sits 107 mV above its source behind 1 kOhm, and
at tt the macro draws 52 uA against 33 uA. Under a 4 MHz tone the phase of the tone settles within
one period of 0.25 us after every code and mode step at the five corners, with VOUT up to 86.7 mV
from its mean before the step, the tone included, at ff_hot (code_step.txt). After a mode change
VOUT's DC level, which differs between the modes, settles through the buffer's DC correction, more
slowly than the tone's phase.

The kit rates VGS to 3.3 V for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more, and every device
whose gate or drain swings rail to rail has those lengths. Operation from 3.3 to 3.6 V lies outside
that rating, and so do the wake-up and power-down edges. The terminal-voltage record (soa.txt)
finds 260 of 487 devices above 3.3 V at some instant: at 3.6 V every rail-to-rail device sees the
supply, and the largest figure is 3.878 V (a bias-bank inverter at ff_cold, 0.28 V past the
supply). At ss_cold the IRX and ITA mirror units of the bias bank reach 3.60 V of VDS on a 3.0 V
supply at 2.21 us, as the holds release during wake-up, so their cascode source nodes swing about
0.6 V below VSS. That is past the 0.3 V outside the rails that the design allows, and its cause has
not been traced. The 4.36 V across the servo's weak pull-up of the design before is gone. The kit
rates these devices to 3.3 V only, so the kit gives no lifetime for a part run from 3.3 to 3.6 V,
and this design claims none.

The design notes (doc/design_notes.rst) keep the failures met on the way, with their causes and
fixes, and doc/design_review.rst keeps the review findings with their covering rows and runs.

## 4. Use

The tools that the project needs are on the machine: `signoff` on PATH, the kit under
`$PDK_ROOT`, ngspice 45, xschem, Magic and a Python with the klayout module in `$PYTHON_EXE`.
The project's own Python packages (numpy, pytest, matplotlib for the plots) go into a virtual
environment under build/venv, which `make setup` creates from the system's python3 and every
target that needs it makes first, so a system Python that refuses pip installs is no obstacle.
Only a verdict of SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending, which CI prints.

The main job builds the netlists and the drawn core, runs the tests and signs off every
configuration in signoff/, as CI does (.ci/run calls it):

    make check

The tests alone:

    make test

While designing, one bench at one corner, and every bench at tt (figures in build/typ/):

    make sim BENCH=ap CORNER=ss_hot
    make typ

The runs too long for CI write their records in doc/records/, misses included:

| target | record |
|--------|--------|
| `make crossings` | each block's shortest bench and a headroom list at six crossings of the ranges |
| `make soa` | largest \|VGS\|, \|VGD\| and \|VDS\| of every device at the five corners |
| `make iref-open` | the macro awake with IREF open |
| `make code-step` | code and mode steps under a 4 MHz tone |
| `make x-gain` | the x stage's y-to-x gain in both states |
| `make mismatch` | 30 mismatch samples of the poles at tt and ss_hot |
| `make model-sweep` | the model and the macro at every 10 C at tt, ss and ff, every code, and the model's distortion at the five corners (model_sweep.txt, model_thd.txt, the pole plot) |

The datasheet's other plots come from model and wake bench runs at tt:

    make figures

## 5. Files

The project is laid out as follows.

| path | contents |
|------|----------|
| cells/ | xschem leaf cells and symbols |
| spice/ | seatune_vdcc (TA, CCII and B amplifier) and seatune (the macro), written by hand |
| layout/ | the Magic scripts of the drawn core: core.tcl and one a cell |
| benches/ | ngspice testbenches: the macro's, one block bench per drawn cell, and the recorded runs' |
| seatune/ | the model of the section (model.py, and distortion.py for its large-signal part), and the measurement and record code that the benches' post commands and the make targets run |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| tools/ | the layout rule script, the layout picture and datasheet plot scripts, and the records' configuration |
| signoff/ | sign-off configurations (the macro's and one a drawn cell), the specification's limits and the pending list |
| doc/ | datasheet, design review record, design notes, records and figures |

The xschem cells, both SPICE files and the layout scripts are written by hand.
