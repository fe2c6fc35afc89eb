* iref_open.sp  Macro awake with IREF open, from two starts of O
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=2 lp=0
.param vin_dc={vdd/2} o_high=0

* ---- supplies and reference ------------------------------------------------------
* No current source: IREF sees its own diode to VSS and the 10 MOhm leakage
* that the other benches place across their source.
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
rref   vrefs  iref  10meg

* ---- signal and pins --------------------------------------------------------------
vsig   sig    0     {vin_dc}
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

.ic v(xdut.o)={o_high*vdd}
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

set nodes = ( `python3 $ROOT/seatune/netlist.py nodes run.sp --under xdut` )
save $nodes i(vdd)

* Both starts run awake for 10 us. The figures are the means of the last
* microsecond, and every node is written for the comparison of the two ends.
foreach start 0 1
  alterparam o_high=$start
  reset
  tran 5n 10u 0 5n
  let idd_ua = -1e6*i(vdd)
  let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
  meas tran idd_ua_o$start avg idd_ua from=9u to=10u
  meas tran vout_v_o$start avg v(vout) from=9u to=10u
  meas tran o_minus_vin_mv_o$start avg o_minus_vin_mv from=9u to=10u
  set name = iref_o{$start}.txt
  wrdata $name $nodes
  destroy all
end
.endc

.end
