# Stage 2 of the preamplifier. Devices stand in one row with their gate
# contacts on top. Every terminal drops on its own Metal2 column into the
# channel below, where each net has one Metal3 track.

set cell preamp_stage2
set tracks {VIN VAP VAN VREF VSS}
set ports {VIN VSS VREF VAP VAN}

# helpers
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Reads the terminal labels of a generated device, in root coordinates.
# Magic has no query for a subcell's label position in batch mode, so the
# device cell is written out and its labels are read back.
proc terminals {inst} {
    set def [instance list celldef $inst]
    writeall force $def
    set f [open $def.mag]
    set text [read $f]
    close $f
    file delete $def.mag
    set scale 1.0
    regexp {magscale 1 2} $text -> ; if {[regexp {magscale 1 2} $text]} { set scale 0.5 }
    set x1 1e9; set y1 1e9
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && !$::skip} {
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        }
        if {[regexp {^<< checkpaint >>} $line]} { set ::skip 1 } elseif {[regexp {^<< } $line]} { set ::skip 0 }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            lappend labels $name $x $y
        }
    }
    select cell $inst
    set bb [box values]
    set ox [expr {[lindex $bb 0] - $x1*$scale*0.01}]
    set oy [expr {[lindex $bb 1] - $y1*$scale*0.01}]
    set result {}
    foreach {name x y} $labels {
        dict set result $name [list [expr {$ox + $x*$scale*0.01}] [expr {$oy + $y*$scale*0.01}]]
    }
    return $result
}
set ::skip 0

# Places a device with its lower left corner at (x, y).
proc device {type inst x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $inst {*}$args
    return [terminals $inst]
}

set ::pins {}
proc pin {net x y} { lappend ::pins [list $net $x $y] }

# Source or drain, already on Metal2 from the generator. The Metal1 is
# lengthened downwards, because a narrow device's contact alone is below the
# minimum Metal1 area.
proc diffpin {terms name net} {
    lassign [dict get $terms $name] x y
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.05}]
    pin $net $x $y
}

# Gate contact on top. Next to a short channel there is no room for a third
# column, so the gate is jogged right on Metal1 by the offset.
proc gatepin {terms name net {offset 0}} {
    lassign [dict get $terms $name] x y
    set xg [expr {$x + $offset}]
    if {$offset != 0} {
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$xg + 0.25}] [expr {$y + 0.1}]
        rect via1 [expr {$xg - 0.1}] [expr {$y - 0.1}] [expr {$xg + 0.1}] [expr {$y + 0.1}]
    }
    pin $net $xg $y
}

# Tap 1 um high, with its pin at the left end.
proc tap {kind x y net {length 1.0}} {
    set x2 [expr {$x + $length}]
    rect ${kind}diff $x $y $x2 [expr {$y + 1.0}]
    rect ${kind}c [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.7}]
    rect metal1 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect via1 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    pin $net [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Each pin column runs down to its net's track. Tracks are 0.6 um apart.
proc channel {tracks top} {
    set index 0
    foreach net $tracks {
        set yt [expr {$top - 0.6*$index}]
        set xs {}
        foreach p $::pins {
            lassign $p pnet x y
            if {$pnet ne $net} continue
            rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            lappend xs $x
        }
        set xl [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set xr [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $xl [expr {$yt - 0.1}] $xr [expr {$yt + 0.1}]
        dict set ::trackpos $net [list $xl $yt]
        incr index
    }
}

proc portlabel {net} {
    lassign [dict get $::trackpos $net] x y
    box [um [expr {$x + 0.1}]] [um $y] [um [expr {$x + 0.1}]] [um $y]
    label $net c metal3
    port make
}

drc off
snap internal
load $cell

# devices
set pmos [device sg13_lv_pmos xp6 1.5 0 w 2.4 l 0.5 topc 1 botc 0]
set diode [device sg13_lv_nmos xn6 6.0 0 w 1.2 l 1.0 topc 1 botc 0]
set sink [device sg13_lv_nmos xn7 9.0 0 w 0.3 l 40 topc 1 botc 0]

# well and taps
tap ntap 0 0 VIN
rect nwell -0.31 -0.6 3.6 3.3
tap ptap 4.3 0 VSS
tap ptap 10.5 -1.5 VSS 38.0
tap ptap 50.8 0 VSS

# pins
diffpin $pmos D VAN
diffpin $pmos S VIN
gatepin $pmos G VAP
diffpin $diode D VAN
diffpin $diode S VSS
gatepin $diode G VAN
diffpin $sink D VAN
diffpin $sink S VSS
gatepin $sink G VREF

channel $tracks -2.2
foreach net $ports { portlabel $net }

select top cell
gds write $cell.gds
quit -noprompt
