* soa.sp  Device terminal voltages through power-down and wake-up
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
* powered down to 1 us, awake to 5 us, powered down again to 7 us
vsig   sig    0     dc {vin_dc} sin({vin_dc} 50m 4meg)
rsig   sig    vin   1k
vb0    b0s    0     {vdd*(code-2*floor(code/2))}
vb1    b1s    0     {vdd*(floor(code/2)-2*floor(code/4))}
vb2    b2s    0     {vdd*floor(code/4)}
vlp    lps    0     {vdd*lp}
vpd    pds    0     pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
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

* Bias nodes float in power-down. A 1 TOhm shunt on every node lets the
* powered-down operating point converge without the transient fallback.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every terminal node of the macro's devices, read from this run's netlist.
* The data files keep ngspice's own time points, so no peak is smoothed.
set nodes = ( `python3 $ROOT/seatune/netlist.py nodes run.sp --under xdut` )
save $nodes

* both modes, O at VSS (o0) and at VDD (o1)
foreach lp 0 1
  foreach start 0 1
    alterparam lp=$lp
    alterparam o_high=$start
    reset
    tran 2n 7u 0 2n
    set name = soa_lp{$lp}_o{$start}.txt
    wrdata $name $nodes
    destroy all
  end
end
.endc

.end
