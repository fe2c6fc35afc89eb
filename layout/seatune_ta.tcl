# ==============================================================================
# seatune_ta.tcl  Layout of the seatune transconductor
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] core.tcl]

set ports {VDD VSS INP INN ZC ITA PD PDB LVL BG BGB}

# ---- placement, bottom row first ---------------------------------------------
# The tail pair sits about XMT3 and XMT4 and the input pairs are interleaved A B B A,
# with the diodes and dummies outside. Output mirrors flank their references.
# dummy:NAME is a dummy of the size of NAME.
set rows {
    {{dummy:XMD1 XMD1 XMT1 XMT3 XMT4 XMT2 XMD2 dummy:XMD2}}
    {{dummy:XM1A XM1A XM2A XM2B XM1B dummy:XM1B}}
    {{XMSON XMSXN XMC1 XMC2 XMC3 XMNS1 dummy:XMN3O1 XMN3O1 XMN3A XMN3B XMN3O2 dummy:XMN3O2 XMN3C XMNC}}
    {{XMSOP XMSXP XMC4 XMC5 XMC6 XMC7 XMPS1 XMPS2 XMPB3 XMP1C XMPC}}
    {{dummy:XMP1O1 XMP1O1 XMP2O1 XMP1 XMP2 XMP1O2 XMP2O2 dummy:XMP2O2}}
}

core::build seatune_ta $ports $rows
