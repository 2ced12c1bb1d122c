set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set param_file [env_or OFCC_PARAM design/ofcc.param]
set netlist    [env_or OFCC_NETLIST build/netlist/ofcc.spice]
set output     [env_or OFCC_OUT build]

# rows from the bottom up, without common centroid or dummies
# FN mirrors a device, R90 turns an rppd, NAME:k is a part of a split device
set placement {
    {x1/xbx/XMtail x1/xbx/XMin1 x1/xbx/XMin2 x1/xbx/XMnc1 x1/xbx/XMnc2 x1/xbx/XMm1 x1/xbx/XMm2
     x1/xbx/XMfl x1/xbx/XMon x1/xbx/XMonc x1/xbx/XCmp}
    {x1/xbw/XMtail x1/xbw/XMin1 x1/xbw/XMin2 x1/xbw/XMnc1 x1/xbw/XMnc2 x1/xbw/XMm1 x1/xbw/XMm2
     x1/xbw/XMfl x1/xbw/XMon x1/xbw/XMonc x1/xbw/XCmp}
    {x1/xbx/XCmn x1/xbw/XCmn x1/XMzn x1/XMznc x1/XMpn x1/XMpnc x1/XMqnc x1/XMqnm x1/XMqn x1/XMqnc2
     x2/XMD5 x2/XMBCNO}
    {x2/XMB1 x2/XMB2 x2/XMB2C x2/XMS2 x2/XMS1 x2/XMD2 x2/XMBCN x2/XMAF x2/XMAR x2/XMIB x2/XMIBC
     x1/XMnno x1/XMnnoc}
    {{x2/XRB1 R90}}
    {{x2/XRB2 R90}}
    {x1/XCz}
    {x1/xbx/XMtop1 x1/xbx/XMtop2 x1/xbx/XMpc1 x1/xbx/XMpc2 x1/xbx/XMop x1/xbx/XMopc
     x1/XMzp x1/XMzpc x1/XMpp x1/XMppc x1/XMqp x1/XMqpc x1/XMqpc2 x1/XMqpm}
    {x1/xbw/XMtop1 x1/xbw/XMtop2 x1/xbw/XMpc1 x1/xbw/XMpc2 x1/xbw/XMop x1/xbw/XMopc
     x1/XMnpo x1/XMnpoc}
    {x2/XMB3 x2/XMB4 x2/XMS3 x2/XMD1 x2/XMBCP x2/XMD3 x2/XMD4 x2/XMBCPO}
}
# devices drawn as several cells, and the number of parts
set split {}
# devices drawn as one cell in one well, and the number of rows of fingers
set stack {x1/XCz 5}

set placement_file [env_or OFCC_PLACEMENT ""]
if {$placement_file ne ""} { source $placement_file }

if {[catch {
    set ofcc::params [ofcc::read_params $param_file]
    ofcc::read_netlist $netlist ofcc
    puts "layout: [llength $ofcc::devices] devices, ports $ofcc::ports"
    load ofcc -silent
    set size [ofcc::draw ofcc $placement $split $stack]
    lassign $size w h
    puts [format "layout: ofcc %.2f x %.2f um = %.0f um2" $w $h [expr {$w * $h}]]
    file mkdir [file join $output gds] [file join $output mag]
    load ofcc
    gds write [file join $output gds ofcc.gds]

    # device counts, rppd in bars
    set counts [dict create sg13_lv_nmos 0 sg13_lv_pmos 0 rppd 0]
    foreach d $ofcc::devices {
        set type [dict get $d type]
        dict incr counts $type [expr {$type eq "rppd" ? int(round([dict get $d m])) : 1}]
    }
    set f [open [file join $output gds ofcc.devices] w]
    dict for {type count} $counts { puts $f "$type $count" }
    puts $f [format "width_um %.2f\nheight_um %.2f\narea_um2 %.0f" $w $h [expr {$w * $h}]]
    close $f
    set f [open [file join $output gds ofcc.placement] w]
    puts $f "# device cell x_um y_um width_um height_um (box of the guard ring's centre line)"
    foreach p $ofcc::placed { puts $f [join $p " "] }
    close $f
    foreach c [cellname list allcells] {
        if {[string match "(*" $c]} { continue }
        load $c
        save [file join $output mag $c]
    }
} err]} {
    puts stderr "layout: error: $err"
    exit 1
}
exit 0
