# ==============================================================================
# seatune_ccii.tcl  Placement and wiring of the CCII in Magic
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] core.tcl]

set ports {VDD VSS Y X Z IRX PD PDB RDYB}

# ---- placement, bottom row first ---------------------------------------------
# A braced group shares a well, and an NMOS group with its body off VSS gets
# an isolated p-well. XM4A and XM4B are mirrored about XM1, and XM3A and XM3B
# about XM2, each pair with dummies outside it. XMR1 to XMR4 form a
# cross-coupled quad. The z mirrors share one row above the loop, with each
# PMOS group beside the NMOS group at the other end of its current path, so
# N5, P6 and Z need no spine across the loop rows.
set rows {
    {{XMR2 XMR4}}
    {{XMR3 XMR1}}
    {{XMC1 XMC2 XMB4 XMH2 XMH3} {XMB3} {dummy:XM3A XM3A} {XM2} {XM3B dummy:XM3B} {XMR7}}
    {{dummy:XM4A XM4A} {XM1} {XM4B dummy:XM4B}}
    {{XMN5Z XMN5 XMC4} {XMP3ZC XMP3Z XMP3 XMP2D XMC7} {XMN1D XMC3 XMN4 XMN4Z XMN4ZC} {XMP6 XMP6Z XMP6ZC XMC8}}
    {{XMC5 XMR5 XMR6 XMR8 XMB1 XMC6 XMH1} {XMB2}}
}

# ---- isolated wells ------------------------------------------------------------
# Each isolated group sits in a compartment of deep n-well walled by an n-well
# ring to VDD, and neighbouring compartments share their wall. Wall and edge
# are measured from the device frames, in um.
set wall       1.8
set well_edge  0.77

proc isolated {group} {
    if {$group eq ""} {
        return 0
    }
    set first [lindex [dict get $group entries] 0]
    return [expr {[core::model $first] eq "sg13_hv_nmos" && [core::body $first] ne "VSS"}]
}

# Room between groups
proc core::spacing {left right} {
    global wall well_edge
    variable group_gap
    if {[isolated $left] && [isolated $right]} {
        return [expr {2 * $wall}]
    }
    set gap [expr {$left eq "" || $right eq "" ? 0.0 : $group_gap}]
    foreach group [list $left $right] side {right left} {
        if {[isolated $group]} {
            set gap [expr {$gap + $wall + $well_edge}]
        } elseif {$group ne ""} {
            set gap [expr {$gap + [outside $group $side]}]
        }
    }
    return $gap
}

# Room below and above
proc core::clearance {group} {
    global wall well_edge
    if {[isolated $group]} {
        return [list [expr {$wall + $well_edge}] [expr {$wall + $well_edge}]]
    }
    return {0.0 0.0}
}

# Compartments as {row left right first}, where first marks the start of a
# run of neighbours
proc compartments {} {
    global wall
    set result {}
    set previous ""
    foreach group $core::groups {
        if {[isolated $group]} {
            set row [dict get $group row]
            set first [expr {![isolated $previous] || [dict get $previous row] != $row}]
            lappend result [list $row [core::snap [expr {[dict get $group left] - $wall}] 0.01] \
                [core::snap [expr {[dict get $group right] + $wall}] 0.01] $first]
        }
        set previous $group
    }
    return $result
}

# One tie to VDD at the top left corner of each run
proc core::well_ties {} {
    global wall
    variable height
    foreach compartment [compartments] {
        lassign $compartment row left - first
        if {$first} {
            terminal $row VDD $left [expr {$height($row) + $wall}] up
        }
    }
}

# The kit's ring fills its whole area with its sub_type, here the deep n-well.
# A 0.4 um tap keeps the thick-oxide band around the wall at its minimum width.
proc core::wells {} {
    global wall
    variable height
    variable baseline
    set ring [dict merge $sg13g2::ruleset {plus_diff_type hvnsd plus_contact_type hvnsc
        sub_type dnwell guard_sub_type nwell guard_sub_surround 0.62 diff_width 0.4}]
    foreach compartment [compartments] {
        lassign $compartment row left right first
        set low  [expr {$baseline($row) - $wall}]
        set high [expr {$baseline($row) + $height($row) + $wall}]
        set cx [snap [expr {($left + $right) / 2.0}]]
        set cy [snap [expr {($low + $high) / 2.0}]]
        box ${cx}um ${cy}um ${cx}um ${cy}um
        sg13g2::guard_ring [expr {$right - $left}] [expr {$high - $low}] $ring
        if {$first} {
            rect metal1 [expr {$left - 0.13}] [expr {$high - 0.15}] [expr {$left + 0.13}] [expr {$high + 0.15}]
            square via1 $left $high 0.1
        }
    }
}

core::build seatune_ccii $ports $rows
