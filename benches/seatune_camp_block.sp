seatune_camp block bench
* ==============================================================================
* seatune_camp_block.sp  B amplifier current gain at codes 7 and 0
* ==============================================================================

.param code=7
.param iu=13.2u

* ---- supply ------------------------------------------------------------------
vdd     vdd     0       {vdd}

* ---- input current, three units, on its own supply ---------------------------
vinsup  insup   0       {vdd}
iin     insup   in      dc {3*iu} ac 1
rin     insup   in      10meg

* ---- class-A source current, (1 + code) units, on its own supply -------------
vsetsup setsup  0       {vdd}
iset    setsup  isetb   {(1+code)*iu}
rset    setsup  isetb   10meg

* ---- code and power-down pins through 1 kOhm ---------------------------------
vb0     b0s     0       {vdd*(code-2*floor(code/2))}
vb1     b1s     0       {vdd*(floor(code/2)-2*floor(code/4))}
vb2     b2s     0       {vdd*floor(code/4)}
vpd     pds     0       0
vpdb    pdbs    0       {vdd}
rb0     b0s     b0      1k
rb1     b1s     b1      1k
rb2     b2s     b2      1k
rpd     pds     pd      1k
rpdb    pdbs    pdb     1k

* ---- block, output held at mid-supply as by the next stage -------------------
xcamp   vdd 0 in o isetb b0 b1 b2 pd pdb       seatune_camp
vo      o       0       {vdd/2}

.control
set num_threads=1

* code 7
ac lin 1 1e5 1e5
let b_code7 = mag(i(vo))
print b_code7

* code 0
alterparam code=0
reset
ac lin 1 1e5 1e5
let b_code0 = mag(i(vo))
print b_code0
.endc

.end
