* lp.sp  Low-pass gain at 100 kHz per code and at 20 MHz
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=2 lp=1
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

op
let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
print o_minus_vin_mv
let vout_offset_mv = 1000*(v(vout)-v(vin))
print vout_offset_mv

* every code at 100 kHz, the worst is picked by the post script
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  reset
  ac dec 20 1e5 30e6
  let gain_db = db(v(vout)/v(vin))
  meas ac gain_100k find gain_db at=1e5
  echo "gain_code$code = $&gain_100k"
  if $code = 2
    meas ac gain_20m find gain_db at=20e6
    let gain_20m_db = gain_20m
    print gain_20m_db
  end
  destroy all
end
.endc

.end
