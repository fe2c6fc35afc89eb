# ==============================================================================
# seatune_camp.tcl  Placement and wiring of the B current amplifier
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] core.tcl]

set ports {VDD VSS IN OUT ISETB B0 B1 B2 PD PDB}

# ---- placement, bottom row first ---------------------------------------------
# A device named n times is drawn as n equal pieces in parallel. Each unit is
# split in two halves placed mirror-symmetrically about the row centre, so
# every unit, and every group of units, has its centroid there.
set unit_row {
    dummy:XMV2 XMV2 XMV0 XMO7 XMO3 XMO6 XMO1 XMO0 XMO5 XMO2 XMO4 XMI3 XMI2 XMI1
    XMI1 XMI2 XMI3 XMO4 XMO2 XMO5 XMO0 XMO1 XMO6 XMO3 XMO7 XMV0 XMV2 dummy:XMV2
}

# Switches and cascodes in pieces of one size per kind, interleaved per group.
# XMC1, which clamps IN, sits between the groups above the input diodes.
set steering_row {
    XMD4 XMD2 XMD4 XMD1 XMD4 XMD2 XMD4 XMC1
    XMS4 XMS2 XMS4 XMS0 XMS1 XMS4 XMS2 XMS4
    XMCAS4 XMCAS2 XMCAS4 XMCAS0 XMCAS1 XMCAS4 XMCAS2 XMCAS4 XMV1 XMVS
}

set nmos_group {XMIN0 XMIN1 XMIN2 XMC2 XMC3 XMH1 XMB1 XMB2}
set pmos_group {XMIP0 XMIP1 XMIP2 XMC4 XMC5 XMV3 XMB5 XMB3 XMB4}

# Rows from the bottom
set rows [list [list $unit_row] [list $steering_row] [list $nmos_group $pmos_group]]

core::build seatune_camp $ports $rows
