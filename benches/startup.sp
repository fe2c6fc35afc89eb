* startup.sp  Start-up from a supply ramp to the settled all-pass phase
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=2 lp=0
.param ramp=10u

* ---- supply ramp, with the reference and the logic pins on it ---------------------------
vdd    vdd    0     pwl(0 0 {ramp} {vdd})
vrefs  vrefs  0     pwl(0 0 {ramp} {vdd})
iref   vrefs  iref  10u
rref   vrefs  iref  10meg

* ---- signal at mid-supply, and the pins -------------------------------------------------
vmid   mid    0     pwl(0 0 {ramp} {vdd/2})
vsine  sig    mid   sin(0 50m 4meg)
rsig   sig    vin   1k
vb0    b0s    0     pwl(0 0 {ramp} {vdd*(code-2*floor(code/2))})
vb1    b1s    0     pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vb2    b2s    0     pwl(0 0 {ramp} {vdd*floor(code/4)})
vlp    lps    0     pwl(0 0 {ramp} {vdd*lp})
vpd    pds    0     0
rb0    b0s    b0    1k
rb1    b1s    b1    1k
rb2    b2s    b2    1k
rlp    lps    lpin  1k
rpd    pds    pd    1k

* ---- device and load --------------------------------------------------------------
xdut   vdd 0 vin vout iref b0 b1 b2 lpin pd  seatune
cload  vout   0     2p

* Every node starts at 0 V with the supply.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5n 24u 0 0.5n uic
let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
meas tran o_minus_vin_end_mv avg o_minus_vin_mv from=23u to=24u
linearize v(vin) v(vout)
wrdata startup.txt v(vin) v(vout)
.endc

.end
