* ap.sp  All-pass poles and magnitude at every code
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

* code 2: operating point
op
let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
print o_minus_vin_mv
let vout_offset_mv = 1000*(v(vout)-v(vin))
print vout_offset_mv

* every code: -90 degree point at X and magnitude at VOUT. The sweep ends on
* 20 MHz, and the measure window reaches just past it to keep that point.
set mag_hi_all = -1000
set mag_lo_all = 1000
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  ac dec 40 1e5 20e6
  let mag_db = db(v(vout)/v(vin))
  let phase_x = 180/pi*cph(v(xdut.x)/v(vin))
  meas ac mag_hi max mag_db from=1e5 to=20.0001e6
  meas ac mag_lo min mag_db from=1e5 to=20.0001e6
  meas ac pole_hz when phase_x=-90
  let pole_mhz = pole_hz/1e6
  echo "pole_mhz_code$code = $&pole_mhz"
  echo "mag_max_db_code$code = $&mag_hi"
  echo "mag_min_db_code$code = $&mag_lo"
  if $code = 0
    let pole_code0_mhz = pole_mhz
    print pole_code0_mhz
  end
  if $code = 2
    let pole_code2_mhz = pole_mhz
    let mag_max_db = mag_hi
    let mag_min_db = mag_lo
    print pole_code2_mhz mag_max_db mag_min_db
  end
  if $code = 7
    let pole_code7_mhz = pole_mhz
    print pole_code7_mhz
  end
  if mag_hi > $mag_hi_all
    set mag_hi_all = $&mag_hi
  end
  if mag_lo < $mag_lo_all
    set mag_lo_all = $&mag_lo
  end
  destroy all
end
echo "mag_codes_max_db = $mag_hi_all"
echo "mag_codes_min_db = $mag_lo_all"
.endc

.end
