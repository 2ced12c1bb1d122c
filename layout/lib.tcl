# lib.tcl: the layout library of cell ofcc (Magic Tcl, IHP SG13G2).
#
# Sizes come from the .param file, wiring from the flattened SPICE netlist,
# placement (rows, order, orientation, split) from the caller.  Each device is
# drawn by the kit's generator (sg13g2::sg13_lv_nmos, sg13_lv_pmos, rppd with
# bar 0) with its own guard ring; a MOS device of ng fingers and multiplier m
# is one cell of ng*m fingers (or several cells, when split), w/ng each.
# MOS options: gate contacts at both ends joined in Metal1 (contacts at one
# end only fail pSD.i/pSD.j of the kit's deck), no gate vias (the kit's gate
# vias sit under 0.21 um from the source/drain Metal2, M2.b), one via1 at the
# bottom of each source/drain contact column, the ring 0.4 um further off the
# gate straps than by default.  Fingers under 0.5 um get their own via1 and
# gate contacts 0.2 um further off; gates of 1.5 um and longer a shorter poly
# contact (M1.b, M1.d).
#
# Wiring: a vertical Metal2 stub from each terminal to a horizontal Metal3
# track of its net in a channel beside the row (source, drain, ring and the
# ends of a turned rppd below the row; the gate, through a via1 above its top
# strap, and an upright rppd's top end above it); a vertical Metal4 trunk joins
# the tracks of a net that sits in more than one channel.  VSS and VDD have
# 0.5 um tracks and a 2 um Metal4 strap on the left and the right edge.
# Ports are labelled on their strap, trunk or track in the top cell.
#
# Units: microns.  Every coordinate is snapped to the 5 nm grid.

namespace eval ofcc {
    variable params        ;# dict name -> value (SI units, plain number)
    variable devices {}    ;# list of dicts, one a flattened device
    variable ports {}      ;# top-level ports in order
    variable cells         ;# dict gencell key -> cell name
    variable placed {}     ;# list of {name cell x y width height}, as drawn
    set cells [dict create]

    # Drawing constants (um)
    variable grid     0.005
    variable wstub    0.20   ;# Metal2 stub width
    variable wtrack   0.20   ;# Metal3 signal track width
    variable wpower   0.50   ;# Metal3 VDD/VSS track width
    variable tpitch   0.44   ;# signal track pitch
    variable ppitch   0.90   ;# power track slot height
    variable wtrunk   0.20   ;# Metal4 signal trunk width
    variable trpitch  0.50   ;# Metal4 trunk slot pitch
    variable wstrap   2.00   ;# VDD/VSS Metal4 strap width
    variable vsz      0.20   ;# drawn via size (Magic contact region)
    variable ext      0.15   ;# metal past a via centre (0.1 + 0.05 end cover)
    variable devgap   0.60   ;# between device boxes of the same well kind
    variable wellgap  1.60   ;# between an NWell device and a substrate one
    variable chmargin 0.60   ;# device box to the nearest track edge
    variable chgap    0.60   ;# between the channels of two rows
    variable minseg   1.00   ;# shortest Metal3 track (M3.d area)
}

# ---------------------------------------------------------------- numbers

# A SPICE number with an optional scale suffix, as a plain double.
# Anything else is an error.
proc ofcc::spice_number {text} {
    set t [string tolower [string trim $text]]
    set re {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|mil|t|g|k|m|u|n|p|f|a)?$}
    if {![regexp $re $t -> num - - suf]} {
        error "not a number"
    }
    set scale [dict create "" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 \
                   u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    return [expr {double($num) * [dict get $scale $suf]}]
}

# Evaluate a parameter value: a SPICE number, or {expression} / 'expression'
# of numbers and known parameter names with + - * / ( ).
proc ofcc::eval_value {text known what} {
    set t [string trim $text]
    if {[regexp {^\{(.*)\}$} $t -> inner] || [regexp {^'(.*)'$} $t -> inner]} {
        set expr_text ""
        # tokens: names, numbers with suffix, operators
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
                     $rest -> num rest]} {
                append expr_text [ofcc::spice_number $num]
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

# ---------------------------------------------------------------- files

# Read .param lines of a SPICE file; returns a dict of lower-case name -> value.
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
        # name = value pairs; a value is a {...} or '...' group or a word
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

# Join continuation lines, drop comments; returns the list of logical lines.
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

# Read the netlist, flatten the hierarchy under subcircuit $top, and fill
# ofcc::devices and ofcc::ports.  Sizes are evaluated with ofcc::params.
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
    set cur ""
    foreach line [ofcc::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set w0 [string tolower [lindex $words 0]]
        if {$w0 eq ".subckt"} {
            set cur [lindex $words 1]
            set plist {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} { break }
                lappend plist $w
            }
            dict set subckts $cur [dict create ports $plist body {}]
            continue
        }
        if {$w0 eq ".ends"} { set cur ""; continue }
        if {[string index $w0 0] eq "."} { continue }
        if {$cur eq ""} { continue }
        dict with subckts $cur { lappend body $line }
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
        set iname [lindex $words 0]
        set kind [string tolower [string index $iname 0]]
        if {$kind ne "x"} {
            error "netlist: '$iname' in $name is not a subcircuit or kit device (no ideal element may sit in the cell)"
        }
        set pos {}
        set kv [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> k v]} {
                dict set kv [string tolower $k] $v
            } else {
                lappend pos $w
            }
        }
        set model [lindex $pos end]
        set nets [lrange $pos 0 end-1]
        set flat {}
        foreach n $nets {
            if {[dict exists $map $n]} {
                lappend flat [dict get $map $n]
            } else {
                lappend flat "${prefix}$n"
            }
        }
        set fname "${prefix}$iname"
        switch -- [string tolower $model] {
            sg13_lv_nmos - sg13_lv_pmos {
                if {[llength $flat] != 4} {
                    error "netlist: $fname needs 4 nets (d g s b), has [llength $flat]"
                }
                set d [dict create name $fname type [string tolower $model] nets $flat]
                foreach {k dflt} {w "" l "" ng 1 m 1} {
                    if {[dict exists $kv $k]} {
                        dict set d $k [ofcc::eval_value [dict get $kv $k] $params "$fname $k"]
                    } elseif {$dflt eq ""} {
                        error "netlist: $fname has no $k"
                    } else {
                        dict set d $k $dflt
                    }
                }
                lappend devices $d
            }
            rppd {
                if {[llength $flat] != 3} {
                    error "netlist: $fname needs 3 nets (p1 p2 body), has [llength $flat]"
                }
                set d [dict create name $fname type rppd nets $flat]
                foreach {k dflt} {w "" l "" m 1 b 0} {
                    if {[dict exists $kv $k]} {
                        dict set d $k [ofcc::eval_value [dict get $kv $k] $params "$fname $k"]
                    } elseif {$dflt eq ""} {
                        error "netlist: $fname has no $k"
                    } else {
                        dict set d $k $dflt
                    }
                }
                if {[dict get $d b] != 0} {
                    error "netlist: $fname has b=[dict get $d b]; the layout draws straight rppd bars only (b=0)"
                }
                lappend devices $d
            }
            default {
                if {![dict exists $subckts $model]} {
                    error "netlist: $fname uses '$model', which is neither a kit device nor a subcircuit of the netlist"
                }
                set sports [dict get $subckts $model ports]
                if {[llength $sports] != [llength $flat]} {
                    error "netlist: $fname connects [llength $flat] nets to $model, which has [llength $sports] ports"
                }
                set smap [dict create]
                foreach p $sports n $flat { dict set smap $p $n }
                ofcc::flatten $subckts $model "${fname}/" $smap
            }
        }
    }
}

# ---------------------------------------------------------------- drawing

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

# A via of the given kind centred at x y.  The lower metal reaches $ext past
# the centre along dir_lower ("h" or "v", or "hv" for both) and covers the
# via across it; the same for the upper metal with dir_upper.  The drawn via
# is $vsz square unless wx, wy are given.
proc ofcc::via {kind x y dir_lower dir_upper {wx 0} {wy 0}} {
    variable vsz
    variable ext
    set x [ofcc::snap $x]
    set y [ofcc::snap $y]
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $kind]
    set hx [expr {max($vsz, $wx) / 2.0}]
    set hy [expr {max($vsz, $wy) / 2.0}]
    foreach layer [list $lower $upper] dir [list $dir_lower $dir_upper] {
        set ex [expr {[string first h $dir] >= 0 ? max($ext, $hx + 0.05) : $hx}]
        set ey [expr {[string first v $dir] >= 0 ? max($ext, $hy + 0.05) : $hy}]
        ofcc::rect $layer [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    }
    ofcc::rect $kind [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Box of a label in the currently loaded cell, or "" if it has none.
proc ofcc::label_at {name} {
    box values -99999um -99999um -99999um -99999um
    catch {findlabel $name}
    set b [box values]
    if {[lindex $b 0] == -99999} { return "" }
    return [list [lindex $b 0] [lindex $b 1]]
}

# Generator parameters of a device (microns).
proc ofcc::gen_params {d {nf 0}} {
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
    set wtot [expr {[dict get $d w] * 1e6}]
    set l    [expr {[dict get $d l] * 1e6}]
    # finger width on a 10 nm grid; the netlist's w is the total of ng fingers
    set wf [format %.2f [expr {round($wtot / $ng / 0.01) * 0.01}]]
    set l [format %.3f [ofcc::snap $l]]
    if {$l < 0.13} {
        error "[dict get $d name]: l = $l um is under the kit's 0.13 um"
    }
    if {$wf < 0.15} {
        error "[dict get $d name]: finger width $wf um is under the kit's 0.15 um"
    }
    # Gate contacts top and bottom joined in Metal1 (one-sided contacts break
    # pSD.i/pSD.j in the kit's deck), no gate vias; source/drain via1 only at
    # the bottom of each contact column; the ring 0.4 um further off the
    # gate straps than the generator's default, which leaves room for the
    # gate's own via above the top strap.
    set y_to_guard [expr {[dict get $sg13g2::ruleset diff_gate_space] \
                              + [dict get $sg13g2::ruleset diff_surround] \
                              + [dict get $sg13g2::ruleset contact_size] / 2.0 + 0.40}]
    # Fingers under 0.5 um get no generator via on source and drain: the
    # layout draws its own at the contact (see ofcc::device_cell).
    set sdvia "+1"   ;# a string: '+' anchors the via at the bottom
    if {$wf < 0.5} { set sdvia 0 }
    # ... and their gate contacts 0.2 um further off the diffusion, which
    # leaves room for that via's Metal1 (M1.b, M1.d).
    set g2pc [dict get $sg13g2::ruleset gate_to_polycont]
    if {$wf < 0.5} { set g2pc [expr {$g2pc + 0.20}] }
    # A long gate's contact strap spans its whole length and ends under
    # 0.18 um from the source and drain contacts of a narrow finger (M1.b):
    # the poly contact covers less of a gate of 1.5 um or longer.
    set polycov 100
    if {$l >= 1.5} {
        set polycov [expr {int(floor(100.0 * (1.0 - 0.8 / $l)))}]
    }
    if {$nf == 0} { set nf [expr {$ng * $m}] }
    return [list sg13g2::$type [list w $wf l $l nf $nf m 1 guard 1 \
                topc 1 botc 1 conn_gates 1 viagate 0 viasrc $sdvia viadrn $sdvia polycov $polycov \
                gate_to_polycont [format %.3f $g2pc] set_y_to_guard [format %.3f $y_to_guard]]]
}

# Generate (or reuse) the device's cell; returns a dict with the cell name,
# its box and its terminal points in the cell's own coordinates.
proc ofcc::device_cell {d {nf 0}} {
    variable cells
    lassign [ofcc::gen_params $d $nf] gen plist
    set key "$gen $plist"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    set cname [magic::gencell_makecell $gen {*}$plist]
    load $cname
    set bb [property FIXED_BBOX]
    if {[llength $bb] != 4} { error "generator gave no box for $cname" }
    set info [dict create cell $cname box $bb]
    if {[dict get $d type] eq "rppd"} {
        set p1 [ofcc::label_at R1]
        set p2 [ofcc::label_at R2]
        if {$p1 eq "" || $p2 eq ""} { error "rppd cell $cname lacks R1/R2 labels" }
        dict set info top [list [list p1 {*}$p1]]
        dict set info bot [list [list p2 {*}$p2]]
    } else {
        set nf [dict get $plist nf]
        if {$nf == 1} {
            set pd [ofcc::label_at D]
            set ps [ofcc::label_at S]
        } else {
            set pd [ofcc::label_at D0]
            set ps [ofcc::label_at S1]
        }
        set pg [ofcc::label_at G]
        if {$pg eq ""} { set pg [ofcc::label_at G0] }
        if {$pd eq "" || $ps eq "" || $pg eq ""} {
            error "MOS cell $cname lacks its D/S/G labels"
        }
        set pitch [expr {[lindex $ps 0] - [lindex $pd 0]}]
        set x0 [lindex $pd 0]
        set ysd [lindex $pd 1]
        # source/drain stubs start inside the via1 pad at the bottom of the
        # contact column (Metal1 column reaches w/2 - 0.07 from its centre)
        set wf [dict get $plist w]
        set ownvia [expr {[dict get $plist viasrc] == 0}]
        if {$ownvia} {
            set ybot $ysd
        } else {
            set ybot [expr {min($ysd, $ysd - ($wf / 2.0 - 0.07) + 0.10)}]
        }
        set bot {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend bot [list [expr {$k % 2 == 0 ? "d" : "s"}] [ofcc::snap [expr {$x0 + $k * $pitch}]] \
                             [ofcc::snap $ybot] [expr {$ownvia ? "via1" : ""}]]
        }
        # gate: centre of the top Metal1 strap above the first finger
        set xg [ofcc::snap [expr {$x0 + $pitch / 2.0}]]
        set yg [ofcc::snap [expr {abs([lindex $pg 1])}]]
        dict set info top [list [list g $xg $yg]]
        # bottom gate contact: its Metal1 is widened downwards where it is a
        # single pad (nf = 1), under M1.d's 0.09 um2 otherwise
        dict set info gpad [list $xg [expr {-$yg}]]
        dict set info bot $bot
    }
    dict set cells $key $info
    return $info
}

# ---------------------------------------------------------------- placement

# Box of a cell's FIXED_BBOX after orientation N, FN (mirrored left to
# right) or R90 (turned a quarter clockwise), and a point likewise.
proc ofcc::obox {bb o} {
    lassign $bb x1 y1 x2 y2
    switch -- $o {
        N   { return [list $x1 $y1 $x2 $y2] }
        FN  { return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
        R90 { return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
    }
}
proc ofcc::opoint {o x y} {
    switch -- $o {
        N   { return [list $x $y] }
        FN  { return [list [expr {-$x}] $y] }
        R90 { return [list $y [expr {-$x}]] }
    }
}

# Parts of a device: a MOS device of ng*m fingers may be drawn as several
# cells of fewer fingers side by side or in other rows (LVS merges parallel
# fingers).  split: dict name -> number of parts.  Returns a list of
# {part_name fingers}; a device of one part keeps its name, parts of a split
# one are NAME:1, NAME:2, ...
proc ofcc::parts_of {d nparts} {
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
    if {$nparts <= 1} {
        return [list [list $n 0]]
    }
    set nf [expr {int(round([dict get $d ng])) * int(round([dict get $d m]))}]
    set nparts [expr {min($nparts, $nf)}]
    set out {}
    set left $nf
    for {set k 1} {$k <= $nparts} {incr k} {
        set here [expr {int(ceil(double($left) / ($nparts - $k + 1)))}]
        lappend out [list "$n:$k" $here]
        set left [expr {$left - $here}]
    }
    return $out
}

# rows: list of rows, bottom first; each a list of entries "name" or
# "name ORIENT" (N, FN, R90; R90 for rppd only).  A name is a device of the
# flattened netlist, or one part NAME:k of a device that split divides.
# Devices and parts that no row names go to extra rows on top (default rule).
proc ofcc::build {top rows split} {
    variable devices
    variable devgap
    variable wellgap

    # parts of every device; devices far wider than a row are split by the
    # default rule further down
    set byname [dict create]   ;# part name -> device dict
    set pnf [dict create]      ;# part name -> fingers (0: the device's own)
    set partsof [dict create]  ;# device name -> part names
    foreach d $devices {
        set n [dict get $d name]
        set k [expr {[dict exists $split $n] ? [dict get $split $n] : 1}]
        foreach p [ofcc::parts_of $d $k] {
            lassign $p pn nf
            dict set byname $pn $d
            dict set pnf $pn $nf
            dict lappend partsof $n $pn
        }
    }
    set info [dict create]
    dict for {pn nf} $pnf {
        dict set info $pn [ofcc::device_cell [dict get $byname $pn] $nf]
    }

    set placed [dict create]
    set rowlist {}
    set missing {}
    foreach row $rows {
        set r {}
        foreach e $row {
            set n [lindex $e 0]
            set o [expr {[llength $e] > 1 ? [lindex $e 1] : "N"}]
            if {$o ni {N FN R90}} { error "placement: $n has orientation '$o' (N, FN or R90)" }
            if {[dict exists $partsof $n] && [llength [dict get $partsof $n]] > 1} {
                set names [dict get $partsof $n]   ;# all parts of a split device here
            } elseif {[dict exists $byname $n]} {
                set names [list $n]
            } else {
                lappend missing $n
                continue
            }
            foreach pn $names {
                if {$o eq "R90" && [dict get $byname $pn type] ne "rppd"} {
                    error "placement: $pn is not an rppd; only rppd turn (R90)"
                }
                if {[dict exists $placed $pn]} { error "placement: $pn placed twice" }
                dict set placed $pn 1
                lappend r [list $pn $o]
            }
        }
        if {[llength $r]} { lappend rowlist $r }
    }
    if {[llength $missing]} {
        puts stderr "layout: note: the placement names [llength $missing] devices that the netlist lacks (skipped): $missing"
    }
    dict for {n k} $split {
        if {![dict exists $partsof $n]} {
            puts stderr "layout: note: split names $n, which the netlist lacks"
        }
    }

    # Default rule: unplaced parts in extra rows, NMOS first, then rppd,
    # then PMOS, each row as wide as the widest given row, or as the square
    # root of twice the devices' area when that is wider.  An rppd taller
    # than 20 um lies turned (R90); a device wider than a row is split.
    set maxw 20.0
    set area 0.0
    dict for {pn ci} $info {
        lassign [dict get $ci box] bx1 by1 bx2 by2
        set area [expr {$area + ($bx2 - $bx1 + $devgap) * ($by2 - $by1 + 4.0)}]
    }
    set maxw [expr {max($maxw, sqrt(2.0 * $area))}]
    foreach r $rowlist {
        set wsum 0.0
        foreach e $r {
            lassign [ofcc::obox [dict get $info [lindex $e 0] box] [lindex $e 1]] x1 - x2 -
            set wsum [expr {$wsum + $x2 - $x1 + $devgap}]
        }
        set maxw [expr {max($maxw, $wsum)}]
    }
    set extra {}
    foreach d $devices {
        set n [dict get $d name]
        set pns [dict get $partsof $n]
        set free {}
        foreach pn $pns { if {![dict exists $placed $pn]} { lappend free $pn } }
        if {[llength $free] == 0} { continue }
        if {[llength $pns] == 1 && [dict get $d type] ne "rppd"} {
            lassign [dict get $info $n box] bx1 - bx2 -
            set k [expr {int(ceil(($bx2 - $bx1) / $maxw))}]
            if {$k > 1} {
                # split it: new parts and cells
                dict unset byname $n
                dict unset info $n
                set free {}
                foreach p [ofcc::parts_of $d $k] {
                    lassign $p pn nf
                    dict set byname $pn $d
                    dict set info $pn [ofcc::device_cell $d $nf]
                    lappend free $pn
                }
                puts stderr "layout: note: $n split into [llength $free] parts by the default rule"
            }
        }
        foreach pn $free { lappend extra $pn }
    }
    if {[llength $extra]} {
        puts stderr "layout: note: [llength $extra] devices have no place in the script; placed by the default rule: $extra"
        set sorted {}
        foreach t {sg13_lv_nmos rppd sg13_lv_pmos} {
            foreach n $extra {
                if {[dict get $byname $n type] eq $t} { lappend sorted $n }
            }
        }
        set r {}
        set wsum 0.0
        set prev ""
        foreach n $sorted {
            set t [dict get $byname $n type]
            lassign [dict get $info $n box] bx1 by1 bx2 by2
            set o [expr {$t eq "rppd" && $by2 - $by1 > 20.0 ? "R90" : "N"}]
            lassign [ofcc::obox [list $bx1 $by1 $bx2 $by2] $o] x1 - x2 -
            set wd [expr {$x2 - $x1 + $wellgap}]
            if {[llength $r] && ($wsum + $wd > $maxw || ($t eq "sg13_lv_pmos") != ($prev eq "sg13_lv_pmos"))} {
                lappend rowlist $r
                set r {}
                set wsum 0.0
            }
            lappend r [list $n $o]
            set wsum [expr {$wsum + $wd}]
            set prev $t
        }
        if {[llength $r]} { lappend rowlist $r }
    }

    # x placement in each row: items {name orient ox box_in_place}
    load $top -silent
    box values 0 0 0 0
    set chans {}
    set rowi 0
    foreach r $rowlist {
        set x 0.0
        set prevwell ""
        set items {}
        set hmax 0.0
        foreach e $r {
            lassign $e n o
            set d [dict get $byname $n]
            set ob [ofcc::obox [dict get $info $n box] $o]
            lassign $ob x1 y1 x2 y2
            set well [expr {[dict get $d type] eq "sg13_lv_pmos" ? "nw" : "sub"}]
            if {$prevwell ne ""} {
                set x [expr {$x + ($well eq $prevwell ? $devgap : $wellgap)}]
            }
            set prevwell $well
            # cell origin so that its box starts at x
            set ox [expr {$x - $x1}]
            lappend items [list $n $o $ox $ob]
            set x [expr {$x + $x2 - $x1}]
            set hmax [expr {max($hmax, $y2 - $y1)}]
        }
        lappend chans [list $rowi $items $hmax]
        incr rowi
    }
    return [list $rowlist $chans $info $byname]
}

# Terminals of a placed device: list of {net x y side role flag} in top
# coordinates; side "bot" (stub goes down) or "top" (stub goes up).  A turned
# rppd has both ends and its ring below.
proc ofcc::terminals {d ci o ox oy} {
    set nets [dict get $d nets]
    if {[dict get $d type] eq "rppd"} {
        set netof [dict create p1 [lindex $nets 0] p2 [lindex $nets 1] b [lindex $nets 2]]
    } else {
        set netof [dict create d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3]]
    }
    set out {}
    foreach side {bot top} {
        foreach t [dict get $ci $side] {
            lassign $t role tx ty flag
            lassign [ofcc::opoint $o $tx $ty] px py
            set sd [expr {$o eq "R90" ? "bot" : $side}]
            lappend out [list [dict get $netof $role] [ofcc::snap [expr {$ox + $px}]] \
                             [ofcc::snap [expr {$oy + $py}]] $sd $role $flag]
        }
    }
    # ring: the bottom left corner of the box as placed
    lassign [ofcc::obox [dict get $ci box] $o] x1 y1 x2 y2
    lappend out [list [dict get $netof b] [ofcc::snap [expr {$ox + $x1}]] [ofcc::snap [expr {$oy + $y1}]] bot ring ""]
    return $out
}

# Assign tracks in one channel.  segs: dict net -> {xmin xmax}.  Power nets
# get a wide track each; others are packed by the left-edge rule.
# Returns {height dict(net -> offset of track centre from the channel edge
# nearest the devices)}.
proc ofcc::pack_tracks {segs power} {
    variable tpitch
    variable ppitch
    variable wtrack
    set offs [dict create]
    set h 0.0
    foreach p $power {
        if {[dict exists $segs $p]} {
            dict set offs $p [expr {$h + $ppitch / 2.0}]
            set h [expr {$h + $ppitch}]
        }
    }
    set items {}
    dict for {n s} $segs {
        if {$n in $power} { continue }
        lappend items [list $n {*}$s]
    }
    set items [lsort -real -index 1 $items]
    set lanes {}   ;# right end of each lane
    foreach it $items {
        lassign $it n a b
        set placed -1
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            if {[lindex $lanes $i] + 0.3 < $a} { set placed $i; break }
        }
        if {$placed < 0} {
            lappend lanes $b
            set placed [expr {[llength $lanes] - 1}]
        } else {
            lset lanes $placed $b
        }
        dict set offs $n [expr {$h + $tpitch / 2.0 + $placed * $tpitch}]
    }
    set h [expr {$h + [llength $lanes] * $tpitch}]
    return [list $h $offs]
}

# Centre y of the track of net in channel c.
proc ofcc::tracky {chy chinfo c net} {
    lassign [dict get $chy $c] edge dir
    set off [dict get [lindex [dict get $chinfo $c] 1] $net]
    return [expr {$edge + $dir * $off}]
}

# Draw everything: place cells, route, label ports.
proc ofcc::draw {top rows {split {}}} {
    variable devices
    variable ports
    variable wstub
    variable wtrack
    variable wpower
    variable wtrunk
    variable trpitch
    variable wstrap
    variable chmargin
    variable chgap
    variable minseg
    variable ext

    lassign [ofcc::build $top $rows $split] rowlist chans info byname
    set power {VSS VDD}

    # pass 1: terminals per row with x only; y of rows still unknown, so
    # compute with row origin 0 and shift later.
    set rowterms {}
    set rowx1 1e9
    set rowx2 -1e9
    foreach ch $chans {
        lassign $ch ri items hmax
        set terms {}
        foreach it $items {
            lassign $it n o ox ob
            lassign $ob x1 y1 x2 y2
            # cell origin y: box bottom at 0
            set oy [expr {-$y1}]
            foreach t [ofcc::terminals [dict get $byname $n] [dict get $info $n] $o $ox $oy] {
                lappend terms $t
            }
            set rowx1 [expr {min($rowx1, $ox + $x1)}]
            set rowx2 [expr {max($rowx2, $ox + $x2)}]
        }
        lappend rowterms $terms
    }

    # nets per channel: channel 2*ri = below row ri, 2*ri+1 = above it
    set chnets [dict create]
    set netch [dict create]
    set ri 0
    foreach terms $rowterms {
        foreach t $terms {
            lassign $t net x y side
            set c [expr {2 * $ri + ($side eq "top" ? 1 : 0)}]
            dict lappend chnets $c [list $net $x]
            dict set netch $net $c 1
        }
        incr ri
    }
    foreach p $ports {
        if {![dict exists $netch $p]} {
            error "port $p connects to no device terminal"
        }
    }

    # Metal4 trunks: one a net that lies in two channels or more; VSS on
    # the left edge, VDD on the right edge.
    set xl [expr {$rowx1 - 1.5 - $wstrap}]
    set xr [expr {$rowx2 + 1.5 + $wstrap}]
    set trunkx [dict create VSS [expr {$xl + $wstrap / 2.0}] VDD [expr {$xr - $wstrap / 2.0}]]
    set used {}
    dict for {net cs} $netch {
        if {$net in $power} { continue }
        if {[dict size $cs] < 2} { continue }
        set xs {}
        foreach c [dict keys $cs] {
            foreach e [dict get $chnets $c] {
                if {[lindex $e 0] eq $net} { lappend xs [lindex $e 1] }
            }
        }
        set mean [expr {([tcl::mathop::+ {*}$xs]) / [llength $xs]}]
        set k0 [expr {int(round(($mean - $rowx1) / $trpitch))}]
        set kmax [expr {int(floor(($rowx2 - $rowx1) / $trpitch))}]
        for {set dk 0} {$dk <= 2 * $kmax + 2} {incr dk} {
            set k [expr {$k0 + (($dk % 2) ? ($dk + 1) / 2 : -($dk / 2))}]
            if {$k < 1 || $k >= $kmax} { continue }
            if {$k in $used} { continue }
            lappend used $k
            dict set trunkx $net [expr {$rowx1 + $k * $trpitch}]
            break
        }
        if {![dict exists $trunkx $net]} { error "no room for the Metal4 trunk of $net" }
    }

    # per channel: track spans and packing
    set chinfo [dict create]
    foreach c [lsort -integer [dict keys $chnets]] {
        set segs [dict create]
        foreach e [dict get $chnets $c] {
            lassign $e net x
            if {[dict exists $segs $net]} {
                lassign [dict get $segs $net] a b
                dict set segs $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set segs $net [list $x $x]
            }
        }
        dict for {net s} $segs {
            lassign $s a b
            if {[dict exists $trunkx $net]} {
                set tx [dict get $trunkx $net]
                set a [expr {min($a, $tx)}]
                set b [expr {max($b, $tx)}]
            }
            set a [expr {$a - $ext - 0.1}]
            set b [expr {$b + $ext + 0.1}]
            if {$b - $a < $minseg} {
                set mid [expr {($a + $b) / 2.0}]
                set a [expr {$mid - $minseg / 2.0}]
                set b [expr {$mid + $minseg / 2.0}]
            }
            dict set segs $net [list $a $b]
        }
        dict set chinfo $c [concat [ofcc::pack_tracks $segs $power] [list $segs]]
    }

    # vertical stack: channel 0, row 0, channel 1, channel 2, row 1, ...
    set y 0.0
    set rowy {}
    set chy [dict create]
    set nrows [llength $chans]
    for {set ri 0} {$ri < $nrows} {incr ri} {
        set cb [expr {2 * $ri}]
        set ct [expr {2 * $ri + 1}]
        set hb [expr {[dict exists $chinfo $cb] ? [lindex [dict get $chinfo $cb] 0] : 0.0}]
        set ht [expr {[dict exists $chinfo $ct] ? [lindex [dict get $chinfo $ct] 0] : 0.0}]
        if {$ri > 0} { set y [expr {$y + $chgap}] }
        # below-row channel: offsets measured downwards from its top edge
        set top_b [expr {$y + $hb}]
        dict set chy $cb [list $top_b -1]
        set y [expr {$top_b + $chmargin}]
        lappend rowy $y
        set hmax [lindex [lindex $chans $ri] 2]
        set y [expr {$y + $hmax + $chmargin}]
        dict set chy $ct [list $y 1]
        set y [expr {$y + $ht}]
    }
    set ytop $y

    # place cells
    set ri 0
    foreach ch $chans {
        lassign $ch - items hmax
        set ry [lindex $rowy $ri]
        foreach it $items {
            lassign $it n o ox ob
            lassign $ob x1 y1 x2 y2
            set oy [expr {$ry - $y1}]
            set cname [dict get $info $n cell]
            box values [ofcc::snap $ox]um [ofcc::snap $oy]um [ofcc::snap $ox]um [ofcc::snap $oy]um
            getcell $cname {*}[dict get {N {} FN h R90 90} $o] child 0 0
            identify [string map {/ _ : _} $n]
            lappend ofcc::placed [list $n $cname [ofcc::snap [expr {$ox + $x1}]] [ofcc::snap $ry] \
                                      [ofcc::snap [expr {$x2 - $x1}]] [ofcc::snap [expr {$y2 - $y1}]]]
            set ci [dict get $info $n]
            if {[dict exists $ci gpad]} {
                lassign [dict get $ci gpad] gx gy
                lassign [ofcc::opoint $o $gx $gy] gx gy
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
            set ty [ofcc::tracky $chy $chinfo $c $net]
            if {$flag eq "via1"} {
                # source or drain of a narrow finger: own via1 on its contact,
                # Metal1 0.3 x 0.32 um around it (V1.c, V1.c1, M1.d)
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
            if {$side eq "bot"} {
                ofcc::rect metal2 [expr {$x - $wstub / 2}] [expr {$ty - $ext}] [expr {$x + $wstub / 2}] $y
            } else {
                ofcc::rect metal2 [expr {$x - $wstub / 2}] $y [expr {$x + $wstub / 2}] [expr {$ty + $ext}]
            }
            ofcc::via via2 $x $ty v h
        }
        incr ri
    }

    # tracks and trunk vias
    dict for {c ci} $chinfo {
        lassign $ci h offs segs
        dict for {net s} $segs {
            lassign $s a b
            set ty [ofcc::tracky $chy $chinfo $c $net]
            set wt [expr {$net in $power ? $wpower : $wtrack}]
            if {$net in $power} {
                # wide tracks run to their strap
                set tx [dict get $trunkx $net]
                set a [expr {min($a, $tx - $wstrap / 2.0)}]
                set b [expr {max($b, $tx + $wstrap / 2.0)}]
            }
            ofcc::rect metal3 $a [expr {$ty - $wt / 2}] $b [expr {$ty + $wt / 2}]
            if {[dict exists $trunkx $net]} {
                set tx [dict get $trunkx $net]
                if {$net in $power} {
                    ofcc::rect via3 [expr {$tx - $wstrap / 2 + 0.1}] [expr {$ty - $wt / 2 + 0.05}] \
                        [expr {$tx + $wstrap / 2 - 0.1}] [expr {$ty + $wt / 2 - 0.05}]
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
        set tx [dict get $trunkx $net]
        if {$net in $power} {
            ofcc::rect metal4 [expr {$tx - $wstrap / 2}] [expr {-0.5}] [expr {$tx + $wstrap / 2}] [expr {$ytop + 0.5}]
        } else {
            if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
            ofcc::rect metal4 [expr {$tx - $wtrunk / 2}] [expr {$lo - $ext}] [expr {$tx + $wtrunk / 2}] [expr {$hi + $ext}]
        }
    }

    # port labels: on the Metal4 strap or trunk where the net has one, else on
    # its first Metal3 track
    set idx 1
    foreach p $ports {
        if {[dict exists $trunkspan $p]} {
            set tx [dict get $trunkx $p]
            lassign [dict get $trunkspan $p] lo hi
            set hw [expr {$p in $power ? $wstrap / 2 : $wtrunk / 2}]
            set ym [expr {($lo + $hi) / 2.0}]
            box values [ofcc::snap [expr {$tx - $hw}]]um [ofcc::snap [expr {$ym - 0.1}]]um \
                [ofcc::snap [expr {$tx + $hw}]]um [ofcc::snap [expr {$ym + 0.1}]]um
            label $p c metal4
        } else {
            set c [lindex [dict keys [dict get $netch $p]] 0]
            set ty [ofcc::tracky $chy $chinfo $c $p]
            lassign [dict get [lindex [dict get $chinfo $c] 2] $p] a b
            box values [ofcc::snap [expr {$a + 0.05}]]um [ofcc::snap [expr {$ty - 0.1}]]um \
                [ofcc::snap [expr {$a + 0.35}]]um [ofcc::snap [expr {$ty + 0.1}]]um
            label $p c metal3
        }
        port make $idx
        incr idx
    }

    select top cell
    set bb [box values]
    return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}
