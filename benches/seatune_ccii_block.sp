seatune_ccii block: Y to X gain and offset
* ==============================================================================
* seatune_ccii_block.sp  Y to X gain of the CCII in both Rx states
* ==============================================================================

.param irx_bias=14.2u
.param vmid={vdd/2}

* ---- supplies ----------------------------------------------------------------
vdd        vdd       0         {vdd}
vss        vss       0         0

* Bias currents come from their own supplies, each with 10 MOhm across it.
virx_sup   irx_sup   0         {vdd}
iirx       irx_sup   irx       {irx_bias}
rirx       irx_sup   irx       10Meg
viz_sup    iz_sup    0         {vdd}
iiz        iz_sup    z         39.5u
riz        iz_sup    z         10Meg

* ---- pins (1 kOhm) -----------------------------------------------------------
vpd_src    pd_src    0         0
vpdb_src   pdb_src   0         {vdd}
rpd        pd_src    pd        1k
rpdb       pdb_src   pdb       1k

* ---- signal ------------------------------------------------------------------
vsig       sig       0         dc {vmid} ac 1
rsig       sig       y         1k

* ---- device under test -------------------------------------------------------
xdut       vdd vss y x z irx pd pdb rdyb     seatune_ccii

* ---- loads -------------------------------------------------------------------
* X sees the TA's output resistance and the buffer's input.
vxref      xref      0         {vmid}
rxload     x         xref      1Meg
cxload     x         0         0.1p

* Z drives the B amplifier's three input diodes.
xmi1       z z vss vss  sg13_hv_nmos w=4u l=0.6u ng=1 m=1
xmi2       z z vss vss  sg13_hv_nmos w=4u l=0.6u ng=1 m=1
xmi3       z z vss vss  sg13_hv_nmos w=4u l=0.6u ng=1 m=1

.control
set num_threads=1

* ---- all-pass state ----------------------------------------------------------
op
let x_offset_mv = 1000*(v(x)-v(y))
print x_offset_mv
ac lin 1 1e5 1e5
let y_to_x = real(mag(v(x)/v(y)))
print y_to_x

* ---- low-pass state ----------------------------------------------------------
alterparam irx_bias=49.7u
reset
ac lin 1 1e5 1e5
let y_to_x_lp = real(mag(v(x)/v(y)))
print y_to_x_lp
.endc

.end
