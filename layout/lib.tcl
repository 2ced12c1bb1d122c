namespace eval ofcc {
    variable params        ;# lower-case name -> value in SI units
    variable devices {}
    variable ports {}
    variable cells         ;# generator settings -> cell
    variable placed {}     ;# {name cell x y width height} as drawn
    set cells [dict create]

    # drawing constants, um
    variable grid           0.005
    variable stub_width     0.20   ;# Metal2
    variable track_width    0.20   ;# Metal3 signal track
    variable power_width    0.50   ;# Metal3 VDD and VSS track
    variable track_pitch    0.44
    variable power_pitch    0.90   ;# slot of a power track
    variable trunk_width    0.20   ;# Metal4 signal trunk
    variable trunk_pitch    0.50
    variable strap_width    2.00   ;# Metal4 VDD and VSS strap
    variable via_size       0.20   ;# magic's contact region
    variable via_reach      0.15   ;# metal past a via centre, 0.1 + 0.05 end cover
    variable device_gap     0.60   ;# device boxes of the same well kind
    variable well_gap       1.60   ;# NWell device to substrate device
    variable channel_margin 0.60   ;# device box to the nearest track edge
    variable channel_gap    0.60   ;# between the channels of two rows
    variable shortest_track 1.00   ;# Metal3 area, M3.d
}

# numbers

proc ofcc::spice_number {text} {
    set t [string tolower [string trim $text]]
    set pattern {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|mil|t|g|k|m|u|n|p|f|a)?$}
    if {![regexp $pattern $t -> number - - suffix]} {
        error "not a number"
    }
    set scale [dict create "" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 \
                   u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    return [expr {double($number) * [dict get $scale $suffix]}]
}

# a spice number, or {expression} or 'expression' of numbers, known names and + - * / ( )
proc ofcc::eval_value {text known what} {
    set t [string trim $text]
    if {[regexp {^\{(.*)\}$} $t -> inner] || [regexp {^'(.*)'$} $t -> inner]} {
        set expr_text ""
        # names, numbers with suffix, operators
        set rest [string trim $inner]
        while {$rest ne ""} {
            if {[regexp {^\s+(.*)$} $rest -> rest]} { continue }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
                set key [string tolower $name]
                if {![dict exists $known $key]} {
                    error "$what: parameter '$name' is not in the parameter file"
                }
                append expr_text "([dict get $known $key])"
                continue
            }
            if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?(?:meg|mil|[tgkmunpfaTGKMUNPFA])?)(.*)$} \
                     $rest -> number rest]} {
                append expr_text [ofcc::spice_number $number]
                continue
            }
            if {[regexp {^([-+*/()])(.*)$} $rest -> op rest]} {
                append expr_text $op
                continue
            }
            error "$what: garbled value '$text'"
        }
        if {[catch {expr "double($expr_text)"} v]} {
            error "$what: garbled value '$text'"
        }
        return $v
    }
    if {[catch {ofcc::spice_number $t} v]} {
        error "$what: garbled value '$text' (not a number with an optional SPICE suffix)"
    }
    return $v
}

# files

proc ofcc::read_params {path} {
    if {![file readable $path]} {
        error "parameter file '$path' cannot be read"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set known [dict create]
    foreach line [ofcc::logical_lines $text] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} { continue }
        # a value is a {...} or '...' group or a word
        set rest $body
        while {[string trim $rest] ne ""} {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)(.*)$} \
                      $rest -> name value rest]} {
                error "parameter file '$path': garbled .param line: $line"
            }
            set key [string tolower $name]
            dict set known $key [ofcc::eval_value $value $known "parameter '$name'"]
        }
    }
    return $known
}

proc ofcc::logical_lines {text} {
    set out {}
    foreach raw [split $text "\n"] {
        set line [string trimright $raw "\r"]
        if {[regexp {^\s*\*} $line]} { continue }
        # inline comments: ';' anywhere, '$' after white space
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\s*\+(.*)$} $line -> more]} {
            if {[llength $out] > 0} {
                lset out end "[lindex $out end] $more"
            }
            continue
        }
        if {[string trim $line] eq ""} { continue }
        lappend out [string trim $line]
    }
    return $out
}

# fills ofcc::devices and ofcc::ports, sizes evaluated with ofcc::params
proc ofcc::read_netlist {path top} {
    variable devices
    variable ports
    variable params
    if {![file readable $path]} {
        error "netlist '$path' cannot be read"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set subckts [dict create]
    set current ""
    foreach line [ofcc::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set port_list {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} { break }
                lappend port_list $w
            }
            dict set subckts $current [dict create ports $port_list body {}]
            continue
        }
        if {$first eq ".ends"} { set current ""; continue }
        if {[string index $first 0] eq "."} { continue }
        if {$current eq ""} { continue }
        dict with subckts $current { lappend body $line }
    }
    if {![dict exists $subckts $top]} {
        error "netlist '$path' has no .subckt $top"
    }
    set ports [dict get $subckts $top ports]
    set devices {}
    set map [dict create]
    foreach p $ports { dict set map $p $p }
    ofcc::flatten $subckts $top "" $map
    if {[llength $devices] == 0} {
        error "netlist '$path': subcircuit $top holds no device"
    }
}

proc ofcc::flatten {subckts name prefix map} {
    variable devices
    variable params
    foreach line [dict get $subckts $name body] {
        set words [regexp -all -inline {\S+} $line]
        set instance [lindex $words 0]
        set kind [string tolower [string index $instance 0]]
        if {$kind ne "x"} {
            error "netlist: '$instance' in $name is not a subcircuit or kit device (no ideal element may sit in the cell)"
        }
        set positional {}
        set options [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
                dict set options [string tolower $k] $v
            } else {
                lappend positional $w
            }
        }
        set model [lindex $positional end]
        set nets [lrange $positional 0 end-1]
        set flat_nets {}
        foreach n $nets {
            if {[dict exists $map $n]} {
                lappend flat_nets [dict get $map $n]
            } else {
                lappend flat_nets "${prefix}$n"
            }
        }
        set flat_name "${prefix}$instance"
        switch -- [string tolower $model] {
            sg13_lv_nmos - sg13_lv_pmos {
                if {[llength $flat_nets] != 4} {
                    error "netlist: $flat_name needs 4 nets (d g s b), has [llength $flat_nets]"
                }
                set d [dict create name $flat_name type [string tolower $model] nets $flat_nets]
                foreach {k fallback} {w "" l "" ng 1 m 1} {
                    if {[dict exists $options $k]} {
                        dict set d $k [ofcc::eval_value [dict get $options $k] $params "$flat_name $k"]
                    } elseif {$fallback eq ""} {
                        error "netlist: $flat_name has no $k"
                    } else {
                        dict set d $k $fallback
                    }
                }
                lappend devices $d
            }
            rppd {
                if {[llength $flat_nets] != 3} {
                    error "netlist: $flat_name needs 3 nets (p1 p2 body), has [llength $flat_nets]"
                }
                set d [dict create name $flat_name type rppd nets $flat_nets]
                foreach {k fallback} {w "" l "" m 1 b 0} {
                    if {[dict exists $options $k]} {
                        dict set d $k [ofcc::eval_value [dict get $options $k] $params "$flat_name $k"]
                    } elseif {$fallback eq ""} {
                        error "netlist: $flat_name has no $k"
                    } else {
                        dict set d $k $fallback
                    }
                }
                if {[dict get $d b] != 0} {
                    error "netlist: $flat_name has b=[dict get $d b]; the layout draws straight rppd bars only (b=0)"
                }
                lappend devices $d
            }
            default {
                if {![dict exists $subckts $model]} {
                    error "netlist: $flat_name uses '$model', which is neither a kit device nor a subcircuit of the netlist"
                }
                set sub_ports [dict get $subckts $model ports]
                if {[llength $sub_ports] != [llength $flat_nets]} {
                    error "netlist: $flat_name connects [llength $flat_nets] nets to $model, which has [llength $sub_ports] ports"
                }
                set sub_map [dict create]
                foreach p $sub_ports n $flat_nets { dict set sub_map $p $n }
                ofcc::flatten $subckts $model "${flat_name}/" $sub_map
            }
        }
    }
}

# drawing

proc ofcc::snap {x} {
    variable grid
    return [format %.3f [expr {round(double($x) / $grid) * $grid}]]
}

proc ofcc::rect {layer x1 y1 x2 y2} {
    set a [ofcc::snap [expr {min($x1, $x2)}]]
    set b [ofcc::snap [expr {min($y1, $y2)}]]
    set c [ofcc::snap [expr {max($x1, $x2)}]]
    set d [ofcc::snap [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# each metal reaches via_reach past the centre along its direction (h, v or hv)
proc ofcc::via {kind x y dir_lower dir_upper {wx 0} {wy 0}} {
    variable via_size
    variable via_reach
    set x [ofcc::snap $x]
    set y [ofcc::snap $y]
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $kind]
    set hx [expr {max($via_size, $wx) / 2.0}]
    set hy [expr {max($via_size, $wy) / 2.0}]
    foreach layer [list $lower $upper] dir [list $dir_lower $dir_upper] {
        set ex [expr {[string first h $dir] >= 0 ? max($via_reach, $hx + 0.05) : $hx}]
        set ey [expr {[string first v $dir] >= 0 ? max($via_reach, $hy + 0.05) : $hy}]
        ofcc::rect $layer [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    }
    ofcc::rect $kind [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# lower left corner of a label in the loaded cell, or ""
proc ofcc::label_at {name} {
    box values -99999um -99999um -99999um -99999um
    catch {findlabel $name}
    set b [box values]
    if {[lindex $b 0] == -99999} { return "" }
    return [list [lindex $b 0] [lindex $b 1]]
}

proc ofcc::generator_params {d {nf 0}} {
    set type [dict get $d type]
    if {$type eq "rppd"} {
        set w [expr {[dict get $d w] * 1e6}]
        set l [expr {[dict get $d l] * 1e6}]
        if {$w < 0.5 || $l < 0.5} {
            error "[dict get $d name]: rppd w = $w um, l = $l um; the kit's generator draws 0.5 um or more"
        }
        return [list sg13g2::rppd [list w [format %.3f [ofcc::snap $w]] \
                    l [format %.3f [ofcc::snap $l]] m 1 nx 1 guard 1 bar 0]]
    }
    set ng [expr {int(round([dict get $d ng]))}]
    set m  [expr {int(round([dict get $d m]))}]
    if {$ng < 1 || $m < 1 || abs($ng - [dict get $d ng]) > 1e-9 || abs($m - [dict get $d m]) > 1e-9} {
        error "[dict get $d name]: ng = [dict get $d ng] and m = [dict get $d m] must be whole numbers of at least 1"
    }
    set total_width [expr {[dict get $d w] * 1e6}]
    set l [expr {[dict get $d l] * 1e6}]
    # w is the total of ng fingers, each on a 10 nm grid
    set finger_width [format %.2f [expr {round($total_width / $ng / 0.01) * 0.01}]]
    set l [format %.3f [ofcc::snap $l]]
    if {$l < 0.13} {
        error "[dict get $d name]: l = $l um is under the kit's 0.13 um"
    }
    if {$finger_width < 0.15} {
        error "[dict get $d name]: finger width $finger_width um is under the kit's 0.15 um"
    }
    # gate contacts are drawn at both ends and joined in Metal1, because one-sided
    # contacts break pSD.i and pSD.j in the kit's deck. The generator's gate vias
    # are left out, since they sit under 0.21 um from the source and drain Metal2
    # (M2.b). The ring moves 0.4 um further off the gate straps, which leaves room
    # for the gate's via above the top strap.
    set y_to_guard [expr {[dict get $sg13g2::ruleset diff_gate_space] \
                              + [dict get $sg13g2::ruleset diff_surround] \
                              + [dict get $sg13g2::ruleset contact_size] / 2.0 + 0.40}]
    # fingers under 0.5 um get no generator via on source and drain (device_cell
    # draws its own) and gate contacts 0.2 um further off, for that via's Metal1
    # (M1.b, M1.d)
    set contact_via "+1"   ;# the '+' anchors the via at the bottom
    if {$finger_width < 0.5} { set contact_via 0 }
    set gate_to_contact [dict get $sg13g2::ruleset gate_to_polycont]
    if {$finger_width < 0.5} { set gate_to_contact [expr {$gate_to_contact + 0.20}] }
    # a long gate's contact strap ends under 0.18 um from a narrow finger's
    # contacts (M1.b), so the poly contact covers less of gates of 1.5 um or more
    set poly_cover 100
    if {$l >= 1.5} {
        set poly_cover [expr {int(floor(100.0 * (1.0 - 0.8 / $l)))}]
    }
    if {$nf == 0} { set nf [expr {$ng * $m}] }
    return [list sg13g2::$type [list w $finger_width l $l nf $nf m 1 guard 1 \
                topc 1 botc 1 conn_gates 1 viagate 0 viasrc $contact_via viadrn $contact_via polycov $poly_cover \
                gate_to_polycont [format %.3f $gate_to_contact] set_y_to_guard [format %.3f $y_to_guard]]]
}

# terminal points in the cell's own coordinates
proc ofcc::device_cell {d {nf 0} {rows 1}} {
    variable cells
    if {$rows > 1} { return [ofcc::stacked_cell $d $nf $rows] }
    lassign [ofcc::generator_params $d $nf] generator settings
    set key "$generator $settings"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set cell_name [magic::gencell_makecell $generator {*}$settings]
    load $cell_name
    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} { error "generator gave no box for $cell_name" }
    set info [dict create cell $cell_name box $bbox]
    if {[dict get $d type] eq "rppd"} {
        set p1 [ofcc::label_at R1]
        set p2 [ofcc::label_at R2]
        if {$p1 eq "" || $p2 eq ""} { error "rppd cell $cell_name lacks R1/R2 labels" }
        dict set info top [list [list p1 {*}$p1]]
        dict set info bottom [list [list p2 {*}$p2]]
    } else {
        set nf [dict get $settings nf]
        if {$nf == 1} {
            set drain [ofcc::label_at D]
            set source [ofcc::label_at S]
        } else {
            set drain [ofcc::label_at D0]
            set source [ofcc::label_at S1]
        }
        set gate [ofcc::label_at G]
        if {$gate eq ""} { set gate [ofcc::label_at G0] }
        if {$drain eq "" || $source eq "" || $gate eq ""} {
            error "MOS cell $cell_name lacks its D/S/G labels"
        }
        set pitch [expr {[lindex $source 0] - [lindex $drain 0]}]
        set x0 [lindex $drain 0]
        set y_contact [lindex $drain 1]
        # source and drain stubs start inside the via1 pad at the foot of the
        # contact column, whose Metal1 reaches w/2 - 0.07 from its centre
        set finger_width [dict get $settings w]
        set own_via [expr {[dict get $settings viasrc] == 0}]
        if {$own_via} {
            set y_bottom $y_contact
        } else {
            set y_bottom [expr {min($y_contact, $y_contact - ($finger_width / 2.0 - 0.07) + 0.10)}]
        }
        set bottom {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend bottom [list [expr {$k % 2 == 0 ? "d" : "s"}] [ofcc::snap [expr {$x0 + $k * $pitch}]] \
                             [ofcc::snap $y_bottom] [expr {$own_via ? "via1" : ""}]]
        }
        # gate: centre of the top Metal1 strap above the first finger
        set x_gate [ofcc::snap [expr {$x0 + $pitch / 2.0}]]
        set y_gate [ofcc::snap [expr {abs([lindex $gate 1])}]]
        dict set info top [list [list g $x_gate $y_gate]]
        # bottom gate contact: its Metal1 is widened downwards where it is a
        # single pad (nf = 1), under M1.d's 0.09 um2 otherwise
        dict set info gate_pad [list $x_gate [expr {-$y_gate}]]
        dict set info bottom $bottom
    }
    dict set cells $key $info
    return $info
}

# rows of the same cell in one well, their rings abutted: LU.a allows 20 um
# from any P+ Activ to a well tie, so each row keeps a tie bar above and below
proc ofcc::stacked_cell {d nf rows} {
    variable cells
    variable via_reach
    set n [dict get $d name]
    if {$nf == 0} { set nf [expr {int(round([dict get $d ng] * [dict get $d m]))}] }
    if {$nf % $rows != 0} {
        error "$n: $nf fingers do not fill $rows rows evenly"
    }
    set row [ofcc::device_cell $d [expr {$nf / $rows}]]
    set key "stack $rows [dict get $row cell]"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    foreach t [dict get $row bottom] {
        if {[lindex $t 3] eq "via1"} {
            error "$n: fingers under 0.5 um have no generator via on source and drain to join the rows"
        }
    }

    lassign [dict get $row box] x1 y1 x2 y2
    set pitch [expr {$y2 - $y1}]
    set cell_name "[dict get $row cell]_rows$rows"
    load $cell_name -silent
    for {set r 0} {$r < $rows} {incr r} {
        set y [ofcc::snap [expr {$r * $pitch}]]
        box values 0um ${y}um 0um ${y}um
        getcell [dict get $row cell] child 0 0
    }

    # source and drain columns joined in Metal2 from the bottom row's via to the top row's
    set y_top [expr {($rows - 1) * $pitch}]
    foreach t [dict get $row bottom] {
        lassign $t role x y
        ofcc::rect metal2 [expr {$x - 0.10}] $y [expr {$x + 0.10}] [expr {$y + $y_top + 0.20}]
    }

    # gates joined in Metal2 above the first finger, through each lower row's riser
    lassign [lindex [dict get $row top] 0] role x_gate y_gate
    lassign [dict get $row gate_pad] x_pad y_pad
    for {set r 0} {$r < $rows} {incr r} {
        set dy [expr {$r * $pitch}]
        if {$r > 0} {
            ofcc::rect metal1 [expr {$x_pad - 0.13}] [expr {$y_pad + $dy - 0.25}] [expr {$x_pad + 0.13}] [expr {$y_pad + $dy}]
        }
        if {$r < $rows - 1} {
            ofcc::rect metal1 [expr {$x_gate - 0.13}] [expr {$y_gate + $dy}] [expr {$x_gate + 0.13}] [expr {$y_gate + $dy + 0.45}]
            ofcc::via via1 $x_gate [expr {$y_gate + $dy + 0.30}] v v
        }
    }
    ofcc::rect metal2 [expr {$x_gate - 0.10}] [expr {$y_gate + 0.30 - $via_reach}] \
        [expr {$x_gate + 0.10}] [expr {$y_gate + $y_top + 0.30}]

    set info [dict create cell $cell_name box [list $x1 $y1 $x2 [expr {$y2 + $y_top}]] \
                  bottom [dict get $row bottom] top [list [list g $x_gate [ofcc::snap [expr {$y_gate + $y_top}]]]] \
                  gate_pad [dict get $row gate_pad]]
    dict set cells $key $info
    return $info
}

# placement

# FN mirrors left to right, R90 turns a quarter clockwise
proc ofcc::oriented_box {bbox o} {
    lassign $bbox x1 y1 x2 y2
    switch -- $o {
        N   { return [list $x1 $y1 $x2 $y2] }
        FN  { return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
        R90 { return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
    }
}

proc ofcc::oriented_point {o x y} {
    switch -- $o {
        N   { return [list $x $y] }
        FN  { return [list [expr {-$x}] $y] }
        R90 { return [list $y [expr {-$x}]] }
    }
}

# LVS merges parallel fingers, so a MOS device can be drawn as several cells of
# fewer fingers, named NAME:1, NAME:2 and so on, or as one cell whose fingers
# stand in rows inside one well and ring (stack)
proc ofcc::parts_of {d part_count} {
    set n [dict get $d name]
    if {[dict get $d type] eq "rppd"} {
        # an rppd of m > 1 is m bars side by side
        set m [dict get $d m]
        if {$m < 1 || abs($m - round($m)) > 1e-9} {
            error "$n: m = $m must be a whole number of at least 1"
        }
        set m [expr {int(round($m))}]
        if {$m == 1} { return [list [list $n 0]] }
        set out {}
        for {set k 1} {$k <= $m} {incr k} { lappend out [list "$n:$k" 0] }
        return $out
    }
    if {$part_count <= 1} {
        return [list [list $n 0]]
    }
    set nf [expr {int(round([dict get $d ng])) * int(round([dict get $d m]))}]
    set part_count [expr {min($part_count, $nf)}]
    set out {}
    set left $nf
    for {set k 1} {$k <= $part_count} {incr k} {
        set here [expr {int(ceil(double($left) / ($part_count - $k + 1)))}]
        lappend out [list "$n:$k" $here]
        set left [expr {$left - $here}]
    }
    return $out
}

# rows bottom first, each entry a name or {name N|FN|R90}
proc ofcc::build {top rows split {stack {}}} {
    variable devices
    variable device_gap
    variable well_gap

    # parts of every device
    set device_of [dict create]
    set part_fingers [dict create]   ;# 0 for the device's own
    set parts [dict create]
    set part_rows [dict create]
    foreach d $devices {
        set n [dict get $d name]
        set k [expr {[dict exists $split $n] ? [dict get $split $n] : 1}]
        set stacked [expr {[dict exists $stack $n] ? [dict get $stack $n] : 1}]
        if {$stacked != 1 && ([dict get $d type] eq "rppd" || ![string is integer -strict $stacked] || $stacked < 1)} {
            error "stack: $n in $stacked rows (only a MOS device stands in a whole number of rows)"
        }
        foreach p [ofcc::parts_of $d $k] {
            lassign $p part nf
            dict set device_of $part $d
            dict set part_fingers $part $nf
            dict set part_rows $part $stacked
            dict lappend parts $n $part
        }
    }
    set info [dict create]
    dict for {part nf} $part_fingers {
        dict set info $part [ofcc::device_cell [dict get $device_of $part] $nf [dict get $part_rows $part]]
    }

    set placed [dict create]
    set row_list {}
    set missing {}
    foreach row $rows {
        set r {}
        foreach e $row {
            set n [lindex $e 0]
            set o [expr {[llength $e] > 1 ? [lindex $e 1] : "N"}]
            if {$o ni {N FN R90}} { error "placement: $n has orientation '$o' (N, FN or R90)" }
            if {[dict exists $parts $n] && [llength [dict get $parts $n]] > 1} {
                set names [dict get $parts $n]
            } elseif {[dict exists $device_of $n]} {
                set names [list $n]
            } else {
                lappend missing $n
                continue
            }
            foreach part $names {
                if {$o eq "R90" && [dict get $device_of $part type] ne "rppd"} {
                    error "placement: $part is not an rppd; only rppd turn (R90)"
                }
                if {[dict exists $placed $part]} { error "placement: $part placed twice" }
                dict set placed $part 1
                lappend r [list $part $o]
            }
        }
        if {[llength $r]} { lappend row_list $r }
    }
    if {[llength $missing]} {
        puts stderr "layout: note: the placement names [llength $missing] devices that the netlist lacks (skipped): $missing"
    }
    dict for {n k} $split {
        if {![dict exists $parts $n]} {
            puts stderr "layout: note: split names $n, which the netlist lacks"
        }
    }
    dict for {n k} $stack {
        if {![dict exists $parts $n]} {
            puts stderr "layout: note: stack names $n, which the netlist lacks"
        }
    }

    # default rule: unplaced parts go to extra rows on top, NMOS, rppd, then PMOS,
    # as wide as the widest given row or sqrt(2 area). An rppd taller than 20 um
    # lies turned and a device wider than a row is split.
    set max_width 20.0
    set area 0.0
    dict for {part cell} $info {
        lassign [dict get $cell box] bx1 by1 bx2 by2
        set area [expr {$area + ($bx2 - $bx1 + $device_gap) * ($by2 - $by1 + 4.0)}]
    }
    set max_width [expr {max($max_width, sqrt(2.0 * $area))}]
    foreach r $row_list {
        set width_sum 0.0
        foreach e $r {
            lassign [ofcc::oriented_box [dict get $info [lindex $e 0] box] [lindex $e 1]] x1 - x2 -
            set width_sum [expr {$width_sum + $x2 - $x1 + $device_gap}]
        }
        set max_width [expr {max($max_width, $width_sum)}]
    }
    set extra {}
    foreach d $devices {
        set n [dict get $d name]
        set part_names [dict get $parts $n]
        set free {}
        foreach part $part_names { if {![dict exists $placed $part]} { lappend free $part } }
        if {[llength $free] == 0} { continue }
        if {[llength $part_names] == 1 && [dict get $d type] ne "rppd" && ![dict exists $stack $n]} {
            lassign [dict get $info $n box] bx1 - bx2 -
            set k [expr {int(ceil(($bx2 - $bx1) / $max_width))}]
            if {$k > 1} {
                # split by the default rule
                dict unset device_of $n
                dict unset info $n
                set free {}
                foreach p [ofcc::parts_of $d $k] {
                    lassign $p part nf
                    dict set device_of $part $d
                    dict set info $part [ofcc::device_cell $d $nf]
                    lappend free $part
                }
                puts stderr "layout: note: $n split into [llength $free] parts by the default rule"
            }
        }
        foreach part $free { lappend extra $part }
    }
    if {[llength $extra]} {
        puts stderr "layout: note: [llength $extra] devices have no place in the script; placed by the default rule: $extra"
        set sorted {}
        foreach t {sg13_lv_nmos rppd sg13_lv_pmos} {
            foreach n $extra {
                if {[dict get $device_of $n type] eq $t} { lappend sorted $n }
            }
        }
        set r {}
        set width_sum 0.0
        set previous ""
        foreach n $sorted {
            set t [dict get $device_of $n type]
            lassign [dict get $info $n box] bx1 by1 bx2 by2
            set o [expr {$t eq "rppd" && $by2 - $by1 > 20.0 ? "R90" : "N"}]
            lassign [ofcc::oriented_box [list $bx1 $by1 $bx2 $by2] $o] x1 - x2 -
            set width [expr {$x2 - $x1 + $well_gap}]
            if {[llength $r] && ($width_sum + $width > $max_width || ($t eq "sg13_lv_pmos") != ($previous eq "sg13_lv_pmos"))} {
                lappend row_list $r
                set r {}
                set width_sum 0.0
            }
            lappend r [list $n $o]
            set width_sum [expr {$width_sum + $width}]
            set previous $t
        }
        if {[llength $r]} { lappend row_list $r }
    }

    # x in each row
    load $top -silent
    box values 0 0 0 0
    set placed_rows {}
    set row_index 0
    foreach r $row_list {
        set x 0.0
        set previous_well ""
        set items {}
        set height 0.0
        foreach e $r {
            lassign $e n o
            set d [dict get $device_of $n]
            set placed_box [ofcc::oriented_box [dict get $info $n box] $o]
            lassign $placed_box x1 y1 x2 y2
            set well [expr {[dict get $d type] eq "sg13_lv_pmos" ? "nw" : "sub"}]
            if {$previous_well ne ""} {
                set x [expr {$x + ($well eq $previous_well ? $device_gap : $well_gap)}]
            }
            set previous_well $well
            # cell origin so that its box starts at x
            set ox [expr {$x - $x1}]
            lappend items [list $n $o $ox $placed_box]
            set x [expr {$x + $x2 - $x1}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        lappend placed_rows [list $row_index $items $height]
        incr row_index
    }
    return [list $row_list $placed_rows $info $device_of]
}

# {net x y side role flag} in top coordinates, a turned rppd with both ends below
proc ofcc::terminals {d cell o ox oy} {
    set nets [dict get $d nets]
    if {[dict get $d type] eq "rppd"} {
        set net_of [dict create p1 [lindex $nets 0] p2 [lindex $nets 1] b [lindex $nets 2]]
    } else {
        set net_of [dict create d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3]]
    }
    set out {}
    foreach side {bottom top} {
        foreach t [dict get $cell $side] {
            lassign $t role tx ty flag
            lassign [ofcc::oriented_point $o $tx $ty] px py
            set stub_side [expr {$o eq "R90" ? "bottom" : $side}]
            lappend out [list [dict get $net_of $role] [ofcc::snap [expr {$ox + $px}]] \
                             [ofcc::snap [expr {$oy + $py}]] $stub_side $role $flag]
        }
    }
    # ring: the bottom left corner of the box as placed
    lassign [ofcc::oriented_box [dict get $cell box] $o] x1 y1 x2 y2
    lappend out [list [dict get $net_of b] [ofcc::snap [expr {$ox + $x1}]] [ofcc::snap [expr {$oy + $y1}]] bottom ring ""]
    return $out
}

# power nets get a wide track each and the others are packed by the left-edge
# rule, with offsets from the channel edge nearest the devices
proc ofcc::pack_tracks {spans power} {
    variable track_pitch
    variable power_pitch
    variable track_width
    set offsets [dict create]
    set h 0.0
    foreach p $power {
        if {[dict exists $spans $p]} {
            dict set offsets $p [expr {$h + $power_pitch / 2.0}]
            set h [expr {$h + $power_pitch}]
        }
    }
    set items {}
    dict for {n s} $spans {
        if {$n in $power} { continue }
        lappend items [list $n {*}$s]
    }
    set items [lsort -real -index 1 $items]
    set lanes {}   ;# right end of each lane
    foreach item $items {
        lassign $item n a b
        set lane -1
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            if {[lindex $lanes $i] + 0.3 < $a} { set lane $i; break }
        }
        if {$lane < 0} {
            lappend lanes $b
            set lane [expr {[llength $lanes] - 1}]
        } else {
            lset lanes $lane $b
        }
        dict set offsets $n [expr {$h + $track_pitch / 2.0 + $lane * $track_pitch}]
    }
    set h [expr {$h + [llength $lanes] * $track_pitch}]
    return [list $h $offsets]
}

proc ofcc::track_y {channel_edge channels c net} {
    lassign [dict get $channel_edge $c] edge dir
    set offset [dict get [lindex [dict get $channels $c] 1] $net]
    return [expr {$edge + $dir * $offset}]
}

# Metal2 stubs to Metal3 tracks in a channel below and above each row, Metal4
# trunks between channels, VSS and VDD straps on the left and right edges
proc ofcc::draw {top rows {split {}} {stack {}}} {
    variable devices
    variable ports
    variable stub_width
    variable track_width
    variable power_width
    variable trunk_width
    variable trunk_pitch
    variable strap_width
    variable channel_margin
    variable channel_gap
    variable shortest_track
    variable via_reach

    lassign [ofcc::build $top $rows $split $stack] row_list placed_rows info device_of
    set power {VSS VDD}

    # terminals at row origin 0, shifted once the rows' y is known
    set rowterms {}
    set row_left 1e9
    set row_right -1e9
    foreach row $placed_rows {
        lassign $row ri items height
        set terms {}
        foreach item $items {
            lassign $item n o ox placed_box
            lassign $placed_box x1 y1 x2 y2
            # cell origin y: box bottom at 0
            set oy [expr {-$y1}]
            foreach t [ofcc::terminals [dict get $device_of $n] [dict get $info $n] $o $ox $oy] {
                lappend terms $t
            }
            set row_left [expr {min($row_left, $ox + $x1)}]
            set row_right [expr {max($row_right, $ox + $x2)}]
        }
        lappend rowterms $terms
    }

    # channel 2*ri is below row ri, 2*ri+1 above it
    set channel_nets [dict create]
    set net_channels [dict create]
    set ri 0
    foreach terms $rowterms {
        foreach t $terms {
            lassign $t net x y side
            set c [expr {2 * $ri + ($side eq "top" ? 1 : 0)}]
            dict lappend channel_nets $c [list $net $x]
            dict set net_channels $net $c 1
        }
        incr ri
    }
    foreach p $ports {
        if {![dict exists $net_channels $p]} {
            error "port $p connects to no device terminal"
        }
    }

    # Metal4 trunks of nets in two channels or more
    set strap_left [expr {$row_left - 1.5 - $strap_width}]
    set strap_right [expr {$row_right + 1.5 + $strap_width}]
    set trunk_x [dict create VSS [expr {$strap_left + $strap_width / 2.0}] VDD [expr {$strap_right - $strap_width / 2.0}]]
    set used {}
    dict for {net channel_set} $net_channels {
        if {$net in $power} { continue }
        if {[dict size $channel_set] < 2} { continue }
        set xs {}
        foreach c [dict keys $channel_set] {
            foreach e [dict get $channel_nets $c] {
                if {[lindex $e 0] eq $net} { lappend xs [lindex $e 1] }
            }
        }
        set mean [expr {([tcl::mathop::+ {*}$xs]) / [llength $xs]}]
        set k0 [expr {int(round(($mean - $row_left) / $trunk_pitch))}]
        set kmax [expr {int(floor(($row_right - $row_left) / $trunk_pitch))}]
        for {set dk 0} {$dk <= 2 * $kmax + 2} {incr dk} {
            set k [expr {$k0 + (($dk % 2) ? ($dk + 1) / 2 : -($dk / 2))}]
            if {$k < 1 || $k >= $kmax} { continue }
            if {$k in $used} { continue }
            lappend used $k
            dict set trunk_x $net [expr {$row_left + $k * $trunk_pitch}]
            break
        }
        if {![dict exists $trunk_x $net]} { error "no room for the Metal4 trunk of $net" }
    }

    # track spans and packing
    set channels [dict create]
    foreach c [lsort -integer [dict keys $channel_nets]] {
        set spans [dict create]
        foreach e [dict get $channel_nets $c] {
            lassign $e net x
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        dict for {net s} $spans {
            lassign $s a b
            if {[dict exists $trunk_x $net]} {
                set tx [dict get $trunk_x $net]
                set a [expr {min($a, $tx)}]
                set b [expr {max($b, $tx)}]
            }
            set a [expr {$a - $via_reach - 0.1}]
            set b [expr {$b + $via_reach + 0.1}]
            if {$b - $a < $shortest_track} {
                set mid [expr {($a + $b) / 2.0}]
                set a [expr {$mid - $shortest_track / 2.0}]
                set b [expr {$mid + $shortest_track / 2.0}]
            }
            dict set spans $net [list $a $b]
        }
        dict set channels $c [concat [ofcc::pack_tracks $spans $power] [list $spans]]
    }

    # vertical stack: channel 0, row 0, channel 1, channel 2, row 1, ...
    set y 0.0
    set rowy {}
    set channel_edge [dict create]
    set row_count [llength $placed_rows]
    for {set ri 0} {$ri < $row_count} {incr ri} {
        set below [expr {2 * $ri}]
        set above [expr {2 * $ri + 1}]
        set below_height [expr {[dict exists $channels $below] ? [lindex [dict get $channels $below] 0] : 0.0}]
        set above_height [expr {[dict exists $channels $above] ? [lindex [dict get $channels $above] 0] : 0.0}]
        if {$ri > 0} { set y [expr {$y + $channel_gap}] }
        # below-row channel: offsets measured downwards from its top edge
        set below_top [expr {$y + $below_height}]
        dict set channel_edge $below [list $below_top -1]
        set y [expr {$below_top + $channel_margin}]
        lappend rowy $y
        set height [lindex [lindex $placed_rows $ri] 2]
        set y [expr {$y + $height + $channel_margin}]
        dict set channel_edge $above [list $y 1]
        set y [expr {$y + $above_height}]
    }
    set y_top $y

    # place cells
    set ri 0
    foreach row $placed_rows {
        lassign $row - items height
        set ry [lindex $rowy $ri]
        foreach item $items {
            lassign $item n o ox placed_box
            lassign $placed_box x1 y1 x2 y2
            set oy [expr {$ry - $y1}]
            set cell_name [dict get $info $n cell]
            box values [ofcc::snap $ox]um [ofcc::snap $oy]um [ofcc::snap $ox]um [ofcc::snap $oy]um
            getcell $cell_name {*}[dict get {N {} FN h R90 90} $o] child 0 0
            identify [string map {/ _ : _} $n]
            lappend ofcc::placed [list $n $cell_name [ofcc::snap [expr {$ox + $x1}]] [ofcc::snap $ry] \
                                      [ofcc::snap [expr {$x2 - $x1}]] [ofcc::snap [expr {$y2 - $y1}]]]
            set cell [dict get $info $n]
            if {[dict exists $cell gate_pad]} {
                lassign [dict get $cell gate_pad] gx gy
                lassign [ofcc::oriented_point $o $gx $gy] gx gy
                set gx [expr {$ox + $gx}]
                set gy [expr {$oy + $gy}]
                ofcc::rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.25}] [expr {$gx + 0.13}] $gy
            }
        }
        incr ri
    }

    # stubs and vias
    set trunkspan [dict create]
    set ri 0
    foreach terms $rowterms {
        set ry [lindex $rowy $ri]
        foreach t $terms {
            lassign $t net x y side role flag
            set y [expr {$y + $ry}]
            set c [expr {2 * $ri + ($side eq "top" ? 1 : 0)}]
            set ty [ofcc::track_y $channel_edge $channels $c $net]
            if {$flag eq "via1"} {
                # a narrow finger's own via1, in Metal1 of 0.3 x 0.32 um (V1.c, V1.c1, M1.d)
                ofcc::rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
                ofcc::via via1 $x $y h v
            }
            if {$role eq "ring"} {
                # Metal1 pad on the ring corner, via1, Metal2 down
                ofcc::via via1 $x $y hv v
            } elseif {$role eq "g"} {
                # Metal1 riser from the top gate strap to a via1 above it
                ofcc::rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.45}]
                set y [expr {$y + 0.30}]
                ofcc::via via1 $x $y v v
            }
            if {$side eq "bottom"} {
                ofcc::rect metal2 [expr {$x - $stub_width / 2}] [expr {$ty - $via_reach}] [expr {$x + $stub_width / 2}] $y
            } else {
                ofcc::rect metal2 [expr {$x - $stub_width / 2}] $y [expr {$x + $stub_width / 2}] [expr {$ty + $via_reach}]
            }
            ofcc::via via2 $x $ty v h
        }
        incr ri
    }

    # tracks and trunk vias
    dict for {c channel} $channels {
        lassign $channel h offsets spans
        dict for {net s} $spans {
            lassign $s a b
            set ty [ofcc::track_y $channel_edge $channels $c $net]
            set width [expr {$net in $power ? $power_width : $track_width}]
            if {$net in $power} {
                # wide tracks run to their strap
                set tx [dict get $trunk_x $net]
                set a [expr {min($a, $tx - $strap_width / 2.0)}]
                set b [expr {max($b, $tx + $strap_width / 2.0)}]
            }
            ofcc::rect metal3 $a [expr {$ty - $width / 2}] $b [expr {$ty + $width / 2}]
            if {[dict exists $trunk_x $net]} {
                set tx [dict get $trunk_x $net]
                if {$net in $power} {
                    ofcc::rect via3 [expr {$tx - $strap_width / 2 + 0.1}] [expr {$ty - $width / 2 + 0.05}] \
                        [expr {$tx + $strap_width / 2 - 0.1}] [expr {$ty + $width / 2 - 0.05}]
                } else {
                    ofcc::via via3 $tx $ty h v
                }
                if {[dict exists $trunkspan $net]} {
                    lassign [dict get $trunkspan $net] lo hi
                    dict set trunkspan $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
                } else {
                    dict set trunkspan $net [list $ty $ty]
                }
            }
        }
    }
    dict for {net span} $trunkspan {
        lassign $span lo hi
        set tx [dict get $trunk_x $net]
        if {$net in $power} {
            ofcc::rect metal4 [expr {$tx - $strap_width / 2}] [expr {-0.5}] [expr {$tx + $strap_width / 2}] [expr {$y_top + 0.5}]
        } else {
            if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
            ofcc::rect metal4 [expr {$tx - $trunk_width / 2}] [expr {$lo - $via_reach}] [expr {$tx + $trunk_width / 2}] [expr {$hi + $via_reach}]
        }
    }

    # port labels on the Metal4 strap or trunk, else on the first Metal3 track
    set index 1
    foreach p $ports {
        if {[dict exists $trunkspan $p]} {
            set tx [dict get $trunk_x $p]
            lassign [dict get $trunkspan $p] lo hi
            set half_width [expr {$p in $power ? $strap_width / 2 : $trunk_width / 2}]
            set y_middle [expr {($lo + $hi) / 2.0}]
            box values [ofcc::snap [expr {$tx - $half_width}]]um [ofcc::snap [expr {$y_middle - 0.1}]]um \
                [ofcc::snap [expr {$tx + $half_width}]]um [ofcc::snap [expr {$y_middle + 0.1}]]um
            label $p c metal4
        } else {
            set c [lindex [dict keys [dict get $net_channels $p]] 0]
            set ty [ofcc::track_y $channel_edge $channels $c $p]
            lassign [dict get [lindex [dict get $channels $c] 2] $p] a b
            box values [ofcc::snap [expr {$a + 0.05}]]um [ofcc::snap [expr {$ty - 0.1}]]um \
                [ofcc::snap [expr {$a + 0.35}]]um [ofcc::snap [expr {$ty + 0.1}]]um
            label $p c metal3
        }
        port make $index
        incr index
    }

    select top cell
    set bbox [box values]
    return [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
}
