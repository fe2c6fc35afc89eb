seatune_ta block bench
* ==============================================================================
* seatune_ta_block.sp  Transconductance and output resistance of the TA
* ==============================================================================

.param vmid={vdd/2}

* ---- supply -------------------------------------------------------------------
vdd     vdd     0       {vdd}

* ---- tail bias, 56.8 uA on its own supply ----------------------------------------
vitasup itasup  0       {vdd}
iita    itasup  ita     56.8u
rita    itasup  ita     10meg

* ---- inputs at mid-supply through 1 kOhm ---------------------------------------------
vinp    inps    0       dc {vmid} ac 1
vinn    inns    0       dc {vmid} ac 0
rinp    inps    inp     1k
rinn    inns    inn     1k

* ---- power-down pins through 1 kOhm ----------------------------------------------------
vpd     pds     0       0
vpdb    pdbs    0       {vdd}
rpd     pds     pd      1k
rpdb    pdbs    pdb     1k

* ---- block, z-copy output held at mid-supply as by the x terminal -----------------------
* The hold inductor is a short in the gm run and is made large for the
* output resistance run, so the operating point is the same in both.
xta     vdd 0 inp inn zc ita pd pdb inn pdb pd seatune_ta
lhold   zc      zcs     1n
vzc     zcs     0       dc {vmid} ac 0
izc     0       zc      dc 0 ac 0

.control
set num_threads=1

* transconductance
ac lin 1 1e5 1e5
let gm_ms = 1000*mag(i(vzc))/mag(v(inp))
print gm_ms

* output resistance, 1 A into ZC with INP quiet
alter vinp acmag=0
alter izc acmag=1
alter lhold 1e6
ac lin 1 1e5 1e5
let rout_mohm = 1e-6/real(1/v(zc))
print rout_mohm
.endc

.end
