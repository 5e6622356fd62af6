# Comparator layout: two mirror-image halves of one device row about x = 0,
# with gates wired in the channel above the row and sources and drains below.

set cell comp
set ports {VIN VSS VREF VREG CLK TRIM0 TRIM1 TRIM2 TRIM3 UP}

# Every net on the left has a partner on the right. Nets missing here are
# shared by both halves and run the full width.
set partner {}
foreach {left right} {X1 X2 OUT1 OUT2 VREG VREF S1 S2 Q QB QM QBM UP UPDUMMY UPM DUM
        SG0 SR0 SG1 SR1 SG2 SR2 NREG NREF TRIM3 TRIMB3} {
    dict set partner $left $right
    dict set partner $right $left
}
proc mate {net} {
    if {[dict exists $::partner $net]} { return [dict get $::partner $net] }
    return $net
}

# helpers
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc rect2 {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

set ::upper {}
set ::lower {}
proc pin {channel net x y {mirror 0}} {
    lappend ::$channel [list $net $x $y]
    if {$mirror} { lappend ::$channel [list [mate $net] [expr {-$x}] $y] }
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
    set skip 0
    set x1 1e9
    set y1 1e9
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^<< checkpaint >>} $line]} {
            set skip 1
        } elseif {[regexp {^<< } $line]} {
            set skip 0
        }
        if {!$skip && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set x1 [expr {min($x1, $a)}]
            set y1 [expr {min($y1, $b)}]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            lappend labels $name $x $y
        }
    }
    select cell $inst
    set bb [box values]
    set ox [expr {[lindex $bb 0] - $x1 * 0.005}]
    set oy [expr {[lindex $bb 1] - $y1 * 0.005}]
    set result [dict create bbox $bb]
    foreach {name x y} $labels {
        dict set result $name [list [expr {$ox + $x * 0.005}] [expr {$oy + $y * 0.005}]]
    }
    return $result
}

# Width of a finger's diffusion, which depends on the length only. A pMOS
# cell reaches 0.31 um beyond it on either side.
set ::widths {}
proc core {type l} {
    if {![dict exists $::widths $type $l]} {
        box 0um -200um 0um -200um
        magic::gencell sg13g2::$type probe w 1 l $l nf 1 topc 1 botc 0 viagate 0
        select cell probe
        set bb [box values]
        delete
        set margin [expr {$type eq "sg13_lv_pmos" ? 0.62 : 0}]
        dict set ::widths $type $l [expr {[lindex $bb 2] - [lindex $bb 0] - $margin}]
    }
    return [dict get $::widths $type $l]
}

# Places one finger with its diffusion's lower left corner at x and notes
# its pins. With mirror set, the partner finger is flipped into place at -x
# with the partner nets. The source and drain Metal1 is lengthened
# downwards, because a narrow finger's contact alone is below the minimum
# Metal1 area. The gate via is drawn here, 0.5 um above the contact, because
# the generator's own via is closer than 0.21 um to the drain's Metal2 on
# fingers of 0.5 um and less.
proc finger {type inst x w l drain gate source mirror} {
    set paint [expr {$mirror ? "rect2" : "rect"}]
    set offset [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0}]
    box [um [expr {$x - $offset}]] 0um [um [expr {$x - $offset}]] 0um
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 topc 1 botc 0 viagate 0
    set terms [terminals $inst]
    set bb [dict get $terms bbox]
    if {$mirror} {
        set xm [expr {-[lindex $bb 2]}]
        box [um $xm] 0um [um $xm] 0um
        magic::gencell sg13g2::$type ${inst}m w $w l $l nf 1 topc 1 botc 0 viagate 0
        select cell ${inst}m
        sideways
    }
    foreach {name net} [list D $drain S $source] {
        lassign [dict get $terms $name] xp yp
        $paint metal1 [expr {$xp - 0.08}] [expr {$yp - 0.4}] [expr {$xp + 0.08}] [expr {$yp + 0.05}]
        pin lower $net $xp $yp $mirror
    }
    lassign [dict get $terms G] xp yp
    $paint metal1 [expr {$xp - 0.13}] $yp [expr {$xp + 0.13}] [expr {$yp + 0.7}]
    $paint via1 [expr {$xp - 0.1}] [expr {$yp + 0.4}] [expr {$xp + 0.1}] [expr {$yp + 0.6}]
    $paint metal2 [expr {$xp - 0.1}] [expr {$yp + 0.35}] [expr {$xp + 0.1}] [expr {$yp + 0.65}]
    pin upper $gate $xp [expr {$yp + 0.5}] $mirror
    return $bb
}

# Tap 1 um high from x1 to x2 on both halves, with a pin at the outer end.
proc tap {kind x1 x2 y net} {
    rect2 ${kind}diff $x1 $y $x2 [expr {$y + 1.0}]
    rect2 ${kind}c [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.7}]
    rect2 metal1 [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect2 via1 [expr {$x1 + 0.4}] [expr {$y + 0.4}] [expr {$x1 + 0.6}] [expr {$y + 0.6}]
    rect2 metal2 [expr {$x1 + 0.4}] [expr {$y + 0.3}] [expr {$x1 + 0.6}] [expr {$y + 0.7}]
    pin upper $net [expr {$x1 + 0.5}] [expr {$y + 0.5}] 1
}

# Metal3 track over the given x, at least 1 um long for the minimum area,
# stretched away from the centre
proc track {xs y} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$low > 0} {
        set xl [expr {$low - 0.2}]
        set xr [expr {max($high + 0.2, $low + 1.0)}]
    } else {
        set xl [expr {min($low - 0.2, $high - 1.0)}]
        set xr [expr {$high + 0.2}]
    }
    rect metal3 $xl [expr {$y - 0.1}] $xr [expr {$y + 0.1}]
    return $xl
}

proc column {x y yt} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $yt) + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
}

# Tracks 0.6 um apart from the row outwards. A left-hand net takes the
# track of its slot on the left and its partner's slot on the right, so a
# pair whose pins are on both halves crosses over at the centre. The first
# net of the pair climbs on Metal2 at x = -0.4, the second passes over it on
# Metal4 and comes down at x = 0.4.
proc channel {channel slots first direction} {
    set pins [set ::$channel]
    set slot {}
    set index 0
    foreach net $slots {
        set y [expr {$first + $direction * 0.6 * $index}]
        dict set slot $net $y
        incr index
        if {$net eq ""} continue
        set left {}
        set right {}
        foreach p $pins {
            lassign $p pnet x py
            if {$pnet eq $net && ($x < 0 || [mate $net] eq $net)} {
                column $x $py $y
                lappend left $x
            } elseif {$pnet eq [mate $net] && $x > 0} {
                column $x $py $y
                lappend right $x
            }
        }
        if {[mate $net] eq $net} {
            if {[llength $left]} { dict set ::labels $net [list [track $left $y] $y] }
        } else {
            dict set segments $net [list $left $right]
        }
    }
    set done {}
    foreach net $slots {
        set other [mate $net]
        if {$net eq "" || $other eq $net || $net in $done} continue
        lappend done $net $other
        set ya [dict get $slot $net]
        set yb [dict get $slot $other]
        lassign [dict get $segments $net] nleft pright
        lassign [dict get $segments $other] pleft nright
        set nboth [expr {[llength $nleft] && [llength $nright]}]
        set pboth [expr {[llength $pleft] && [llength $pright]}]
        if {$nboth} {
            lappend nleft -0.4
            lappend nright -0.4
            column -0.4 $ya $yb
            rect via2 -0.5 [expr {$ya - 0.1}] -0.3 [expr {$ya + 0.1}]
        }
        if {$pboth} {
            lappend pleft -1.1
            lappend pright 0.4
            set down [expr {$ya < $yb ? 0.2 : 0.1}]
            set up [expr {$ya < $yb ? 0.1 : 0.2}]
            rect metal4 -1.3 [expr {$yb - 0.1}] 0.5 [expr {$yb + 0.1}]
            rect metal4 0.3 [expr {min($ya, $yb) - $down}] 0.5 [expr {max($ya, $yb) + $up}]
            rect via3 -1.2 [expr {$yb - 0.1}] -1.0 [expr {$yb + 0.1}]
            rect via3 0.3 [expr {$ya - 0.1}] 0.5 [expr {$ya + 0.1}]
        }
        foreach {xs y name} [list $nleft $ya $net $pright $ya "" $pleft $yb $other $nright $yb ""] {
            if {![llength $xs]} continue
            set xl [track $xs $y]
            if {$name ne ""} { dict set ::labels $name [list $xl $y] }
        }
    }
}

drc off
snap internal
load $cell

# left half of the row, from the outer end to the centre
# type width length drain gate source, and 1 where the right half has the
# mirror image. Only the sign inverter has no partner. The latch pMOS and
# the clock buffers sit in a well at the centre, so that OUT1 and OUT2 cross
# over in a few microns and STROBE stays short. XCKN1 is drawn as two 0.3 um
# fingers, one on each half. The input pair (ABBA between dummies) and every
# trim bit are balanced within the half, so that both are common-centroid
# about x = 0.
set logic {
    xsp 0.6 0.13 TRIMB3 TRIM3 VIN 0
    xuppb_0 2 0.13 UP S1 UPM 1
    xuppb_1 2 0.13 UP S1 UPM 1
    xuppa_0 2 0.13 UPM QB VIN 1
    xuppa_1 2 0.13 UPM QB VIN 1
    xqpb 2 0.13 Q QB QM 1
    xqpa 2 0.13 QM S1 VIN 1
}
set nmos {
    xsn 0.5 0.13 TRIMB3 TRIM3 VSS 0
    xqna 2 0.13 Q S1 VSS 1
    xqnb 1 0.13 Q QB VSS 1
    xupna 1 0.13 UP QB VSS 1
    xupnb 1 0.13 UP S1 VSS 1
    xsg0 0.5 0.13 SG0 TRIM0 NREG 1
    xsg1 0.9 0.13 SG1 TRIM1 NREG 1
    xsg2 1.8 0.13 SG2 TRIM2 NREG 1
    xsreg_0 2 0.13 NREG TRIM3 TAIL 1
    xsreg_1 2 0.13 NREG TRIM3 TAIL 1
}

# The one- and two-unit bits can only sit a pitch apart across the centre.
set index 0
foreach slot {D G2 R2 R2 G2 G1 R1 G0} {
    set bit [string index $slot 1]
    switch -glob $slot {
        R* {lappend nmos xtr${bit}_$index 0.45 0.5 X2 VREF SR$bit 1}
        G* {lappend nmos xtg${bit}_$index 0.45 0.5 X1 VREG SG$bit 1}
        D {lappend nmos xtrimdummy 0.45 0.5 VSS VSS VSS 1}
    }
    incr index
}
set index 0
foreach slot {D A B B A} {
    switch $slot {
        A {lappend nmos xin1_$index 2.5 0.5 X1 VREG TAIL 1}
        B {lappend nmos xin2_$index 2.5 0.5 X2 VREF TAIL 1}
        D {lappend nmos xpairdummy 2.5 0.5 VSS VSS VSS 1}
    }
    incr index
}
lappend nmos xtail 1.5 0.13 TAIL STROBE VSS 1 xb1n 0.5 0.13 S1 OUT1 VSS 1
lappend nmos xn1_0 3 0.25 OUT1 OUT2 X1 1 xn1_1 3 0.25 OUT1 OUT2 X1 1
lappend nmos xckn2 1 0.13 STROBE CLKB VSS 1 xckn1 0.3 0.13 CLKB CLK VSS 1
set latch {
    xckp1 0.6 0.13 CLKB CLK VIN 1
    xckp2 2 0.13 STROBE CLKB VIN 1
    xp1 2 0.13 OUT1 OUT2 VIN 1
    xro1 0.6 0.2 OUT1 STROBE VIN 1
    xb1p 1 0.13 S1 OUT1 VIN 1
    xrx1 1 0.2 X1 STROBE VIN 1
}

# The latch nodes take the tracks nearest the row, and an empty track
# separates every pair, because shields on both sides doubled their load.
# Mirror symmetry keeps the loads of both sides equal.
set uppernets {OUT1 {} OUT2 {} CLK CLKB STROBE VREG {} VREF {} S1 {} S2 {} Q {} QB VSS VIN TRIM0 TRIM1 TRIM2 TRIM3 {} TRIMB3}
set lowernets {VSS X1 {} X2 {} OUT1 {} OUT2 {} CLKB STROBE TAIL VIN S1 {} S2 {} Q {} QB {} QM QBM UP {} UPDUMMY UPM DUM TRIMB3 {} TRIM3 NREG NREF SG0 {} SR0 SG1 {} SR1 SG2 {} SR2}
set inner {OUT1 {} OUT2 {} STROBE CLKB}
set bridges {S1 VIN S2 VSS Q TRIM3 QB TRIMB3}

# Fingers are 0.5 um apart at the diffusion, so that neighbouring source and
# drain columns clear each other by 0.8 um or more. The centre keeps 3.2 um
# free of columns for the crossovers.
set top 0
proc row {type devices xright} {
    set entries {}
    foreach {inst w l drain gate source mirror} $devices {
        lappend entries [list $inst $w $l $drain $gate $source $mirror]
    }
    foreach entry [lreverse $entries] {
        lassign $entry inst w l drain gate source mirror
        set xleft [expr {$xright - [core $type $l]}]
        set bb [finger $type $inst $xleft $w $l $drain $gate $source $mirror]
        set ::top [expr {max($::top, [lindex $bb 3])}]
        set xright [expr {$xleft - 0.5}]
    }
    return [expr {$xright + 0.5}]
}
set cstart [row sg13_lv_pmos $latch -1.6]
set xinner [expr {$cstart - 1.7 - 0.8 * ([llength $inner] - 1)}]
set nend [expr {$xinner - 2.1}]
set nstart [row sg13_lv_nmos $nmos $nend]

# A dummy takes the sign inverter's mirror place.
finger sg13_lv_nmos xsigndummy [expr {-$nstart - [core sg13_lv_nmos 0.13]}] 0.5 0.13 VSS VSS VSS 0

set xbridge [expr {$nstart - 2.1 - 0.8 * ([llength $bridges] - 1)}]
set pend [expr {$xbridge - 1.2}]
set pstart [row sg13_lv_pmos $logic [expr {$pend - 0.5}]]

# wells and taps above the row
set ytap [expr {$top + 1.2}]
tap ntap [expr {$pstart - 1.5}] $pend $ytap VIN
rect2 nwell [expr {$pstart - 1.8}] -0.2 [expr {$pend + 0.3}] [expr {$ytap + 1.3}]
tap ptap [expr {$nstart - 1.0}] [expr {$nend + 1.0}] $ytap VSS
tap ntap [expr {$cstart - 1.0}] 0 $ytap VIN
rect2 nwell [expr {$cstart - 1.3}] -0.2 0 [expr {$ytap + 1.3}]

# one Metal2 bridge beside a well for each net that both channels carry,
# the latch and clock nodes beside the centre well
set yupper [expr {$ytap + 2.0}]
foreach {x nets} [list $xbridge $bridges $xinner $inner] {
    foreach net $nets {
        if {$net eq ""} {
            set x [expr {$x + 0.8}]
            continue
        }
        rect2 metal2 [expr {$x - 0.1}] -1.0 [expr {$x + 0.1}] $yupper
        pin upper $net $x $yupper 1
        pin lower $net $x -1.0 1
        set x [expr {$x + 0.8}]
    }
}
set labels {}
channel upper $uppernets $yupper 1
channel lower $lowernets -1.0 -1

# ports on their Metal3 tracks
foreach net $ports {
    lassign [dict get $labels $net] xp yp
    box [um [expr {$xp + 0.1}]] [um $yp] [um [expr {$xp + 0.1}]] [um $yp]
    label $net c metal3
    port make
}

select top cell
gds write $cell.gds
quit -noprompt
