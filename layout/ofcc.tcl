# ofcc.tcl: layout of cell ofcc (OFCC core and bias) on IHP SG13G2.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ofcc.tcl
# Reads sizes from design/ofcc.param and wiring from build/netlist/ofcc.spice;
# writes build/gds/ofcc.gds (before the EXTBlock post-step), build/gds/ofcc.devices
# (device counts and size), build/gds/ofcc.placement (each cell's box) and
# build/mag/.
# Environment overrides (for tests and trials): OFCC_PARAM, OFCC_NETLIST,
# OFCC_OUT (output folder), OFCC_PLACEMENT (a Tcl file that sets placement
# and split).
# A missing or garbled parameter stops the script with exit code 1.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

proc env_or {name dflt} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $dflt
}

set param_file [env_or OFCC_PARAM design/ofcc.param]
set netlist    [env_or OFCC_NETLIST build/netlist/ofcc.spice]
set outdir     [env_or OFCC_OUT build]

# Placement: rows from the bottom up; each entry is a device of the
# flattened netlist (x1/xbx/XMin1 is XMin1 inside x1, then xbx), optionally
# with FN (mirrored left to right) or, for an rppd, R90 (turned a quarter).
# A device that split divides is named by its parts NAME:1, NAME:2, ...
# Devices not named here go to extra rows on top (the default rule).
# First cut, plain rows: the two buffers' NMOS, the core's NMOS with the
# compensation capacitors, the bias NMOS, the bias rppd's two bars lying down, the Zt
# capacitor in three rows, then the PMOS rows.  Common centroid, dummies and
# the matched groups' own rings are a later step.
set placement {
    {x1/xbx/XMtail x1/xbx/XMin1 x1/xbx/XMin2 x1/xbx/XMnc1 x1/xbx/XMnc2 x1/xbx/XMm1 x1/xbx/XMm2
     x1/xbx/XMfl x1/xbx/XMon x1/xbx/XMonc x1/xbx/XCmp}
    {x1/xbw/XMtail x1/xbw/XMin1 x1/xbw/XMin2 x1/xbw/XMnc1 x1/xbw/XMnc2 x1/xbw/XMm1 x1/xbw/XMm2
     x1/xbw/XMfl x1/xbw/XMon x1/xbw/XMonc x1/xbw/XCmp}
    {x1/xbx/XCmn x1/xbw/XCmn x1/XMzn x1/XMznc x1/XMpn x1/XMpnc x1/XMqnc x1/XMqnm x1/XMqn x1/XMqnc2}
    {x2/XMB1 x2/XMB2 x2/XMB2C x2/XMS2 x2/XMS1 x2/XMD2 x2/XMBCN x2/XMAF x2/XMAR x2/XMIB x2/XMIBC
     x1/XMnno x1/XMnnoc}
    {{x2/XRB1 R90}}
    {{x2/XRB2 R90}}
    {x1/XCz:1}
    {x1/XCz:2}
    {x1/XCz:3}
    {x1/xbx/XMtop1 x1/xbx/XMtop2 x1/xbx/XMpc1 x1/xbx/XMpc2 x1/xbx/XMop x1/xbx/XMopc
     x1/XMzp x1/XMzpc x1/XMpp x1/XMppc x1/XMqp x1/XMqpc x1/XMqpc2 x1/XMqpm}
    {x1/xbw/XMtop1 x1/xbw/XMtop2 x1/xbw/XMpc1 x1/xbw/XMpc2 x1/xbw/XMop x1/xbw/XMopc
     x1/XMnpo x1/XMnpoc}
    {x2/XMB3 x2/XMB4 x2/XMS3 x2/XMD1 x2/XMBCP x2/XMD3}
}
# Devices drawn as several cells of fewer fingers: name -> number of parts.
set split {x1/XCz 3}

set pfile [env_or OFCC_PLACEMENT ""]
if {$pfile ne ""} { source $pfile }

if {[catch {
    set ofcc::params [ofcc::read_params $param_file]
    ofcc::read_netlist $netlist ofcc
    puts "layout: [llength $ofcc::devices] devices, ports $ofcc::ports"
    load ofcc -silent
    set size [ofcc::draw ofcc $placement $split]
    lassign $size w h
    puts [format "layout: ofcc %.2f x %.2f um = %.0f um2" $w $h [expr {$w * $h}]]
    file mkdir [file join $outdir gds] [file join $outdir mag]
    load ofcc
    gds write [file join $outdir gds ofcc.gds]
    # what was drawn, for the GDS step and the report
    set counts [dict create sg13_lv_nmos 0 sg13_lv_pmos 0 rppd 0]
    # devices of the netlist; rppd counted in bars (m of each)
    foreach d $ofcc::devices {
        set t [dict get $d type]
        dict incr counts $t [expr {$t eq "rppd" ? int(round([dict get $d m])) : 1}]
    }
    set f [open [file join $outdir gds ofcc.devices] w]
    dict for {k v} $counts { puts $f "$k $v" }
    puts $f [format "width_um %.2f\nheight_um %.2f\narea_um2 %.0f" $w $h [expr {$w * $h}]]
    close $f
    set f [open [file join $outdir gds ofcc.placement] w]
    puts $f "# device cell x_um y_um width_um height_um (box of the guard ring's centre line)"
    foreach p $ofcc::placed { puts $f [join $p " "] }
    close $f
    foreach c [cellname list allcells] {
        if {[string match "(*" $c]} { continue }
        load $c
        save [file join $outdir mag $c]
    }
} err]} {
    puts stderr "layout: error: $err"
    exit 1
}
exit 0
