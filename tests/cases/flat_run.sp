* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.include flat_cells.spice
.param vdd=3.3
.subckt pair VDD VSS IN OUT PD
x1 VDD VSS IN mid PD seatune_ccii
x2 VDD VSS mid OUT PD seatune_ccii
xbuf VDD VSS OUT PD seatune_buf
.ends pair
vdd vdd 0 {vdd}
xdut vdd 0 in out pd pair
* a bench device outside the macro
xload out out 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
.control
xignored a b c d e
.endc
.end
