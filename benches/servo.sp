* seatune_ref gm servo: loop gain, IGM and unit-pair transconductance
* ==============================================================================
* servo.sp  Loop gain, IGM and unit-pair gm of seatune_ref
* ==============================================================================

.include $ROOT/spice/seatune.spice

* ---- supplies and pins -------------------------------------------------------
VDD     vdd     0       {vdd}
VPD     pd_drv  0       0
RPD     pd_drv  pd      1k
VPDB    pdb_drv 0       {vdd}
RPDB    pdb_drv pdb     1k

* reference copy into IIN, from its own supply
IIN     0       iin     DC 10u

* ---- device under test --------------------------------------------------------
XREF    vdd 0 iin igm eao tg pd pdb bg bgb rdyb seatune_ref

* Tian probe: VPROBE carries voltage injection, IPROBE current injection
VPROBE  tg      eao     DC 0 AC 0
IPROBE  0       tg      DC 0 AC 0

* ---- bias-bank diode that IGM is drawn from --------------------------------------
VIGM    igm_dio igm     0
XDIO    igm_dio igm_dio vdd vdd sg13_hv_pmos w=20u l=2u ng=2 m=1

* ---- unit pair on an exact copy of IGM ------------------------------------------
FUNIT   unit_s  0       VIGM 1
VUG1    unit_g1 0       DC {vdd/2} AC 0
VUG2    unit_g2 0       DC {vdd/2} AC 0
VUD1    vdd     unit_d1 DC 1
VUD2    vdd     unit_d2 DC 1
XU1     unit_d1 unit_g1 unit_s 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
XU2     unit_d2 unit_g2 unit_s 0 sg13_hv_nmos w=10u l=1u ng=1 m=1

* ---- whole section for its operating point --------------------------------------
VREFS   vrefs   0       {vdd}
IREF    vrefs   iref    10u
RREF    vrefs   iref    10meg
VSIG    sig     0       {vdd/2}
RSIG    sig     vin     1k
VB1     b1s     0       {vdd}
RB1     b1s     b1      1k
RB0     0       b0      1k
RB2     0       b2      1k
RLP     0       lp      1k
RPDS    0       pdsec   1k
XSEC    vdd 0 vin vout iref b0 b1 b2 lp pdsec seatune
CLOAD   vout    0       2p

.control
set num_threads=1

* ---- operating point ---------------------------------------------------------
op
let o_minus_vin_mv = 1000*(v(xsec.o)-v(vin))
print o_minus_vin_mv
let igm_ua = i(vigm) * 1e6
print igm_ua

* ---- loop gain, voltage then current injection ------------------------------------
alter vprobe acmag = 1
ac dec 40 10 1g
let tv = -v(eao) / v(tg)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_unity when loop_db = 0 cross = 1
meas ac phase_unity find loop_deg at = f_unity
let pm_deg = 180 + phase_unity
print pm_deg

* ---- unit pair, differential drive at 1 kHz ---------------------------------------
alter iprobe acmag = 0
alter vug1 acmag = 0.5
alter vug2 acmag = -0.5
ac lin 1 1k 1k
let gu_ms = real(i(vud1) - i(vud2)) * 1e3
print gu_ms
.endc

.end
