* ap.sp  All-pass poles per code and magnitude at code 2
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=2 lp=0
.param vin_dc={vdd/2}

* ---- supplies and reference ------------------------------------------------------
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
rref   vrefs  iref  10meg

* ---- signal and pins --------------------------------------------------------------
vsig   sig    0     dc {vin_dc} ac 1
rsig   sig    vin   1k
vb0    b0s    0     {vdd*(code-2*floor(code/2))}
vb1    b1s    0     {vdd*(floor(code/2)-2*floor(code/4))}
vb2    b2s    0     {vdd*floor(code/4)}
vlp    lps    0     {vdd*lp}
vpd    pds    0     0
rb0    b0s    b0    1k
rb1    b1s    b1    1k
rb2    b2s    b2    1k
rlp    lps    lpin  1k
rpd    pds    pd    1k

* ---- device and load --------------------------------------------------------------
xdut   vdd 0 vin vout iref b0 b1 b2 lpin pd  seatune
cload  vout   0     2p

.control
set num_threads=1

* code 2: operating point and magnitude at VOUT
op
let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
print o_minus_vin_mv
let vout_offset_mv = 1000*(v(vout)-v(vin))
print vout_offset_mv
ac dec 50 1e4 1e9
let mag_db = db(v(vout)/v(vin))
let phase_x = 180/pi*cph(v(xdut.x)/v(vin))
meas ac mag_max_db max mag_db from=1e5 to=20e6
meas ac mag_min_db min mag_db from=1e5 to=20e6
meas ac pole_code2_hz when phase_x=-90
let pole_code2_mhz = pole_code2_hz/1e6
print mag_max_db mag_min_db pole_code2_mhz

* code 0
alterparam code=0
reset
ac dec 50 1e4 1e9
let phase_x = 180/pi*cph(v(xdut.x)/v(vin))
meas ac pole_code0_hz when phase_x=-90
let pole_code0_mhz = pole_code0_hz/1e6
print pole_code0_mhz

* code 7
alterparam code=7
reset
ac dec 50 1e4 1e9
let phase_x = 180/pi*cph(v(xdut.x)/v(vin))
meas ac pole_code7_hz when phase_x=-90
let pole_code7_mhz = pole_code7_hz/1e6
print pole_code7_mhz
.endc

.end
