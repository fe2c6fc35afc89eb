* The cells of bench flat
.subckt seatune_ccii VDD VSS INP OUT PD
XM1 OUT INP TAIL VSS sg13_hv_nmos w = 4u l=0.6u ng=1 m=1
XM2 OUT OUT VDD VDD sg13_hv_pmos
+ w=8u l=0.5u ng=1 m=1
XMC1 TAIL PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ; power-down clamp
XR1 TAIL VSS VSS rppd w=1e-6 l={2*3e-6} m=1 b=0
.ends
.subckt seatune_buf VDD VSS INP PD
XMS VDD INP SRC VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
