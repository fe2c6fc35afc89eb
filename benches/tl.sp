* tl.sp  Translinear blocks: gains, gm·Rx per mode, peaking to 1 GHz
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=2 lp=0
.param vin_dc={vdd/2}

* ---- supplies and reference ------------------------------------------------------
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
rref   vrefs  iref  10meg
vrefs2 vrefs2 0     {vdd}
iref2  vrefs2 iref2 10u
rref2  vrefs2 iref2 10meg

* ---- pins --------------------------------------------------------------------------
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

* ---- bias bank and servo as in the macro ---------------------------------------------
xbias  vdd 0 iref igm b0 b1 b2 lpin pd ita irx isetb z ibuf irefo
+      pdo pdbo bo0 bo1 bo2                          seatune_bias
xref   vdd 0 irefo igm tg tg pdo pdbo bg bgb rdyb   seatune_ref
xbufb  vdd 0 mid mid mid ibuf pdo pdbo irx mid pdbo pdo seatune_buf
vmid   mid    0     {vin_dc}

* ---- TA with its output held at mid-supply ------------------------------------------
vtap   tap    0     dc {vin_dc} ac 0
xta    vdd 0 tap mid zc ita pdo pdbo mid pdbo pdo   seatune_ta
vzc    zc     0     {vin_dc}

* ---- CCII into the B amplifier, whose output is held at mid-supply ----------------------
vy     y      0     dc {vin_dc} ac 0
ix     0      x     dc 0 ac 0
iz     0      z     dc 0 ac 0
xccii  vdd 0 y x z irx pdo pdbo rdyb                 seatune_ccii
xcamp  vdd 0 z o isetb bo0 bo1 bo2 pdo pdbo          seatune_camp
vo     o      0     {vin_dc}
cwx    x      0     65f
cwz    z      0     25f

* ---- whole section for its operating point --------------------------------------------
vsig   sig    0     {vin_dc}
rsig   sig    vin   1k
xsec   vdd 0 vin vout iref2 b0 b1 b2 lpin pd        seatune
cload  vout   0     2p

.control
set num_threads=1

op
let o_minus_vin_mv = 1000*(v(xsec.o)-v(vin))
print o_minus_vin_mv

* TA transconductance
alter vtap acmag=1
ac dec 20 1e5 1e9
let gm_ta = mag(i(vzc))
meas ac gm_s find gm_ta at=1e5
let gm_ms = 1000*gm_s
print gm_ms
set gm_keep = $&gm_s
alter vtap acmag=0

* y to x gain and its peaking
alter vy acmag=1
ac dec 20 1e5 1e9
let yx = mag(v(x))
meas ac y_to_x find yx at=1e5
meas ac yx_max max yx from=1e5 to=1e9
let peak_yx_db = db(yx_max/y_to_x)
print y_to_x peak_yx_db
set peak_yx = $&peak_yx_db
alter vy acmag=0

* Rx in all-pass mode
alter ix acmag=1
ac lin 1 1e5 1e5
let rx_ap = vm(x)
let gmrx_ap = $gm_keep*rx_ap
print gmrx_ap

* x to O through z and the B amplifier, codes 0 and 7
alterparam code=0
reset
alter ix acmag=1
ac dec 20 1e5 1e9
let xo = mag(i(vo))
meas ac xo0 find xo at=1e5
meas ac xo0_max max xo from=1e5 to=1e9
let peak_code0_db = db(xo0_max/xo0)
print peak_code0_db
set peak_code0 = $&peak_code0_db
alterparam code=7
reset
alter ix acmag=1
ac dec 20 1e5 1e9
let xo = mag(i(vo))
meas ac xo7 find xo at=1e5
meas ac xo7_max max xo from=1e5 to=1e9
let peak_code7_db = db(xo7_max/xo7)
print peak_code7_db
set peak_code7 = $&peak_code7_db

* B alone, from a current into the amplifier's input
reset
alter iz acmag=1
ac lin 1 1e5 1e5
let b_code7 = mag(i(vo))
print b_code7
alterparam code=0
reset
alter iz acmag=1
ac lin 1 1e5 1e5
let b_code0 = mag(i(vo))
print b_code0

* Rx and the y to x gain in low-pass mode
alterparam code=2
alterparam lp=1
reset
alter ix acmag=1
ac lin 1 1e5 1e5
let rx_lp = vm(x)
let gmrx_lp = $gm_keep*rx_lp
print gmrx_lp
alter ix acmag=0
alter vy acmag=1
ac lin 1 1e5 1e5
let y_to_x_lp = vm(x)
print y_to_x_lp

let peak_db = $peak_yx
if $peak_code0 > peak_db
  let peak_db = $peak_code0
end
if $peak_code7 > peak_db
  let peak_db = $peak_code7
end
print peak_db
.endc

.end
