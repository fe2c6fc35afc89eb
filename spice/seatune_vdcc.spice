* ==============================================================================
* seatune_vdcc.spice  Z-copy controlled-gain VDCC core
* ==============================================================================
* Hand-written. The TA compares O with VIN and drives its z-copy into X, the
* CCII conveys the x current to its z output, and the B amplifier draws B
* times that current out of O. The inversion that closes the loop with the
* right sign sits in the CCII's second z mirrors. Z is a port because the
* B amplifier's input bias current is fed into it from the bias bank.

.subckt seatune_vdcc VDD VSS VIN X O Z ITA IRX ISETB B0 B1 B2 PD PDB LVL BG BGB
+     RDYB

* ---- blocks ------------------------------------------------------------------
xta   VDD VSS O VIN X ITA PD PDB LVL BG BGB           seatune_ta
xccii VDD VSS VIN X Z IRX PD PDB RDYB                 seatune_ccii
xcamp VDD VSS Z O ISETB B0 B1 B2 PD PDB               seatune_camp

* ---- estimated wire loads --------------------------------------------------------
* The x terminal also carries the wells of the body-tied loop devices (an
* isolated p-well and an n-well), which the device models leave out.
cwx    X    VSS  65f
cwz    Z    VSS  25f
cwo    O    VSS  30f
cwvin  VIN  VSS  20f

.ends seatune_vdcc
