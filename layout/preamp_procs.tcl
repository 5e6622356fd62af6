# Helpers shared by the preamplifier leaves' layout scripts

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
    set ::lastbox $bb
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

# The generator labels only the left finger's drain of a two-finger device.
# The right one mirrors it about the source.
proc rightpin {terms net} {
    lassign [dict get $terms D0] xd y
    lassign [dict get $terms S1] xs y
    rect metal1 [expr {2*$xs - $xd - 0.1}] [expr {$y - 0.4}] [expr {2*$xs - $xd + 0.1}] [expr {$y + 0.05}]
    pin $net [expr {2*$xs - $xd}] $y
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

proc portlabel {net} {
    lassign [dict get $::trackpos $net] x y
    box [um [expr {$x + 0.1}]] [um $y] [um [expr {$x + 0.1}]] [um $y]
    label $net c metal3
    port make
}

# Via stack from a metal level down to a Metal2 pin, stepping 0.6 um right
# at each level, since Magic does not stack these vias in one place.
proc stack {x y level net} {
    set vias {1 via1 2 via2 3 via3 4 via4 5 via5}
    while {$level > 2} {
        set lower [expr {$level - 1}]
        set via [dict get $vias $lower]
        set half [expr {$lower == 5 ? 0.31 : 0.1}]
        set pad [expr {$lower == 5 ? 0.82 : 0.35}]
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set step [expr {$lower == 5 ? 1.0 : 0.6}]
        rect metal$lower [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + $step + 0.35}] [expr {$y + 0.35}]
        set x [expr {$x + $step}]
        set level $lower
    }
    pin $net $x $y
}
