* wake.sp  Wake-up to the settled all-pass phase at 4 MHz
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=2 lp=0
.param vin_dc={vdd/2} o_high=0

* ---- supplies and reference ------------------------------------------------------
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
rref   vrefs  iref  10meg

* ---- signal and pins --------------------------------------------------------------
vsig   sig    0     dc {vin_dc} sin({vin_dc} 50m 4meg)
rsig   sig    vin   1k
vb0    b0s    0     {vdd*(code-2*floor(code/2))}
vb1    b1s    0     {vdd*(floor(code/2)-2*floor(code/4))}
vb2    b2s    0     {vdd*floor(code/4)}
vlp    lps    0     {vdd*lp}
vpd    pds    0     pwl(0 {vdd} 1u {vdd} 1.001u 0)
rb0    b0s    b0    1k
rb1    b1s    b1    1k
rb2    b2s    b2    1k
rlp    lps    lpin  1k
rpd    pds    pd    1k

* ---- device and load --------------------------------------------------------------
xdut   vdd 0 vin vout iref b0 b1 b2 lpin pd  seatune
cload  vout   0     2p

* O starts at either rail, and the hold gates pull it to the level before PD falls.
.ic v(xdut.o)={o_high*vdd}

* Every gate is clamped in power-down, but nodes between two off devices still
* float. Without a 1 TOhm shunt on every node the powered-down operating point
* with O at VDD fails at ss_cold (timestep too small).
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* O at VSS
tran 0.5n 8u 0 0.5n
let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
meas tran o_minus_vin_low_mv avg o_minus_vin_mv from=7u to=8u
linearize v(vin) v(vout)
wrdata wake_low.txt v(vin) v(vout)
destroy all

* O at VDD
alterparam o_high=1
reset
tran 0.5n 8u 0 0.5n
let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
meas tran o_minus_vin_high_mv avg o_minus_vin_mv from=7u to=8u
linearize v(vin) v(vout)
wrdata wake_high.txt v(vin) v(vout)
.endc

.end
