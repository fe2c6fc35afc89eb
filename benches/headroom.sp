* headroom.sp  Drain headroom of every MOS device at twelve points
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param code=0 lp=0 vin_offset=0
.param vin_dc={vdd/2}

* ---- supplies and reference ------------------------------------------------------
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
rref   vrefs  iref  10meg

* ---- signal and pins --------------------------------------------------------------
vsig   sig    0     {vin_dc+vin_offset}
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

* The device list is read from this run's own netlist, so extracted cells
* with renumbered devices are covered as well as schematics. The script is
* run by path, because PYTHONPATH set in a backquote did not reach Python.
set devices = ( `python3 $ROOT/seatune/netlist.py devices run.sp --under xdut` )

* one line per device and operating point: mode, code, VIN offset, then VDS,
* VDSAT, VGS, VTH and IDS
foreach lp 0 1
  foreach code 0 7
    foreach offset -0.05 0 0.05
      alterparam lp=$lp
      alterparam code=$code
      alterparam vin_offset=$offset
      reset
      op
      let o_minus_vin_mv = 1000*(v(xdut.o)-v(vin))
      echo "point lp=$lp code=$code vin_offset=$offset o_minus_vin_mv=$&o_minus_vin_mv"
      foreach device $devices
        let vds = @{$device}[vds]
        let vdss = @{$device}[vdss]
        let vgs = @{$device}[vgs]
        let vth = @{$device}[vth]
        let ids = @{$device}[ids]
        echo "headroom $lp $code $offset $device $&vds $&vdss $&vgs $&vth $&ids"
      end
      destroy all
    end
  end
end
.endc

.end
