* code_step.sp  Code and mode steps under a 4 MHz tone
* ==============================================================================
.include $ROOT/spice/seatune.spice

.param sequence=0
.param vin_dc={vdd/2}

* ---- supplies and reference ------------------------------------------------------
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
rref   vrefs  iref  10meg

* ---- signal and pins --------------------------------------------------------------
* sequence 0: all-pass, code 0 to 7 at 3 us and back at 7 us
* sequence 1: code 2, all-pass to low-pass at 3 us and back at 7 us
vsig   sig    0     dc {vin_dc} sin({vin_dc} 50m 4meg)
rsig   sig    vin   1k
vb0    b0s    0     pwl(0 0 3u 0 3.001u {vdd*(1-sequence)} 7u {vdd*(1-sequence)} 7.001u 0)
vb1    b1s    0     pwl(0 {vdd*sequence} 3u {vdd*sequence} 3.001u {vdd}
+                       7u {vdd} 7.001u {vdd*sequence})
vb2    b2s    0     pwl(0 0 3u 0 3.001u {vdd*(1-sequence)} 7u {vdd*(1-sequence)} 7.001u 0)
vlp    lps    0     pwl(0 0 3u 0 3.001u {vdd*sequence} 7u {vdd*sequence} 7.001u 0)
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
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

* A 1 ns grid resolves the 1 ns pin edges as seen at VOUT behind 2 pF.
tran 1n 11u 0 1n
linearize v(vin) v(vout)
wrdata steps_code.txt v(vin) v(vout)
destroy all

alterparam sequence=1
reset
tran 1n 11u 0 1n
linearize v(vin) v(vout)
wrdata steps_mode.txt v(vin) v(vout)
.endc

.end
