* ==============================================================================
* seatune.spice  First-order all-pass and low-pass section macro
* ==============================================================================
* Hand-written. In power-down and until BG rises, O, X and VOUT are held at
* LVL, the DC level of VIN.

.include seatune_vdcc.spice

.subckt seatune VDD VSS VIN VOUT IREF B0 B1 B2 LP PD

* ---- bias ----------------------------------------------------------------------
xbias VDD VSS IREF IGM B0 B1 B2 LP PD ITA IRX ISETB Z IBUF IREFO
+     PDO PDBO BO0 BO1 BO2                            seatune_bias
* The servo's error amplifier output and tail gate are one net here.
xref  VDD VSS IREFO IGM TG TG PDO PDBO BG BGB RDYB   seatune_ref

* ---- section -------------------------------------------------------------------
xcore VDD VSS VIN X O Z ITA IRX ISETB BO0 BO1 BO2 PDO PDBO LVL BG BGB RDYB
+     seatune_vdcc
xcap  O VSS                                           seatune_cap
xbuf  VDD VSS X VOUT VOUT IBUF PDO PDBO IRX LVLO BG BGB seatune_buf

* ---- hold level ------------------------------------------------------------------
* VOUT is held at a level of its own. Through a shared one, the hold gates
* closed a loop of gain gm·Rx from O through the TA and the buffer back to O,
* and the awake operating point then failed to converge at code 0.
xlvl  VIN LVL VSS                                     seatune_level
xlvlo VIN LVLO VSS                                    seatune_level

* ---- estimated wire loads --------------------------------------------------------
cwita   ITA   VSS  20f
cwirx   IRX   VSS  20f
cwisetb ISETB VSS  20f
cwibuf  IBUF  VSS  20f
cwiref  IREFO VSS  20f
cwigm   IGM   VSS  20f
cwpd    PDO   VSS  50f
cwpdb   PDBO  VSS  50f
cwfb    VOUT  VSS  30f
cwlvl   LVL   VSS  20f
cwlvlo  LVLO  VSS  20f
cwbg    BG    VSS  30f
cwbgb   BGB   VSS  30f
cwrdyb  RDYB  VSS  20f

.ends seatune
