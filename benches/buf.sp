* buf.sp  Output buffer loop gain as connected, into 2 pF
* ==============================================================================
.include $ROOT/spice/seatune_vdcc.spice

.param code=2 lp=0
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

* ---- the macro's blocks, wired as in seatune, with the buffer loop opened -------------
xbias  vdd 0 iref igm b0 b1 b2 lpin pd ita irx isetb z ibuf irefo
+      pdo pdbo bo0 bo1 bo2                          seatune_bias
xref   vdd 0 irefo igm tg tg pdo pdbo bg bgb rdyb   seatune_ref
xcore  vdd 0 vin x o z ita irx isetb bo0 bo1 bo2 pdo pdbo lvl bg bgb rdyb
+      seatune_vdcc
xcap   o 0                                           seatune_cap
xbuf   vdd 0 x fb vout ibuf pdo pdbo irx lvlo bg bgb seatune_buf
xlvl   vin lvl 0                                     seatune_level
xlvlo  vin lvlo 0                                    seatune_level
cwfb   vout   0     30f
cload  vout   0     2p

* ---- Tian probe in the wire from OUT to INN ---------------------------------------
vprobe fb     vout  dc 0 ac 1
iprobe 0      vout  dc 0 ac 0

.control
set num_threads=1

op
let o_minus_vin_mv = 1000*(v(o)-v(vin))
let offset_mv = 1000*(v(vout)-v(x))
print o_minus_vin_mv offset_mv

* voltage injection
ac dec 40 1k 2g
let voltage_gain = -v(vout)/v(fb)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 2g
let current_gain = 1/(-i(vprobe)) - 1

* loop gain
let voltage_gain = {$voltage_plot}.voltage_gain
let loop = (voltage_gain*current_gain - 1)/(voltage_gain + current_gain + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)

* The crossing measure fails when the loop gain never falls through 1, and that
* voids the run rather than printing a margin.
meas ac gbw_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_deg at=gbw_hz
let pm_deg = 180 + phase_deg
let gbw_mhz = gbw_hz/1e6
print pm_deg gbw_mhz
.endc

.end
