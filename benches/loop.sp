* loop.sp  Phase margin of the section's own loop at code 7
* ==============================================================================
* The loop runs from O through the TA, X, the CCII's z mirrors and the B
* amplifier back to O. It is broken at O by a series source between the
* capacitor node and the TA's input gate, which keeps both loads in place.

.param code=7 lp=0
.param vin_dc={vdd/2}

* ---- supplies and reference ------------------------------------------------------
vdd    vdd    0     {vdd}
vrefs  vrefs  0     {vdd}
iref   vrefs  iref  10u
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

* ---- bias bank and servo as in the macro ---------------------------------------------
xbias  vdd 0 iref igm b0 b1 b2 lpin pd ita irx isetb z ibuf irefo
+      pdo pdbo bo0 bo1 bo2                          seatune_bias
xref   vdd 0 irefo igm tg tg pdo pdbo bg bgb rdyb   seatune_ref

* ---- section with the loop broken at O ------------------------------------------------
xta    vdd 0 tap vin x ita pdo pdbo lvl bg bgb      seatune_ta
xccii  vdd 0 vin x z irx pdo pdbo rdyb               seatune_ccii
xcamp  vdd 0 z o isetb bo0 bo1 bo2 pdo pdbo          seatune_camp
xcap   o 0                                           seatune_cap
xbuf   vdd 0 x vout vout ibuf pdo pdbo irx lvlo bg bgb seatune_buf
xlvl   vin lvl 0                                     seatune_level
xlvlo  vin lvlo 0                                    seatune_level
vprobe tap    o     dc 0 ac 1
cload  vout   0     2p

* ---- wire loads as in seatune_vdcc and seatune -----------------------------------------
cwx    x      0     65f
cwz    z      0     25f
cwo    o      0     30f
cwvin  vin    0     20f
cwita  ita    0     20f
cwirx  irx    0     20f
cwisb  isetb  0     20f
cwibuf ibuf   0     20f
cwiref irefo  0     20f
cwigm  igm    0     20f
cwpd   pdo    0     50f
cwpdb  pdbo   0     50f
cwfb   vout   0     30f

.control
set num_threads=1

op
let o_minus_vin_mv = 1000*(v(o)-v(vin))
print o_minus_vin_mv

* T = -V(O)/V(TAP), an integrator with the pole B gm / C as its crossover
ac dec 100 1e5 1e9
let loop_gain = -v(o)/v(tap)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover_hz
let crossover_mhz = crossover_hz/1e6
let pm_deg = 180 + phase_at_crossover
print crossover_mhz pm_deg
.endc

.end
