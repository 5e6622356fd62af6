# Comparator layout: one row of single-finger devices between two channels.
# Gates rise on Metal2 to the upper channel, sources and drains drop to the
# lower one, and every net has one Metal3 track in each channel it uses.

set cell comp
set ports {VIN VSS VREF VREG CLK TRIM0 TRIM1 TRIM2 TRIM3 UP}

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

set ::upper {}
set ::lower {}
proc pin {channel net x y} { lappend ::$channel [list $net $x $y] }

# Places one finger with its lower left corner at x and notes its pins. The
# source and drain Metal1 is lengthened downwards, because a narrow finger's
# contact alone is below the minimum Metal1 area. The gate via is drawn here,
# 0.5 um above the contact, because the generator's own via is closer than
# 0.21 um to the drain's Metal2 on fingers of 0.5 um and less.
proc finger {type inst x w l drain gate source} {
    box [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 topc 1 botc 0 viagate 0
    set terms [terminals $inst]
    foreach {name net} [list D $drain S $source] {
        lassign [dict get $terms $name] xp yp
        rect metal1 [expr {$xp - 0.08}] [expr {$yp - 0.4}] [expr {$xp + 0.08}] [expr {$yp + 0.05}]
        pin lower $net $xp $yp
    }
    lassign [dict get $terms G] xp yp
    rect metal1 [expr {$xp - 0.13}] $yp [expr {$xp + 0.13}] [expr {$yp + 0.7}]
    rect via1 [expr {$xp - 0.1}] [expr {$yp + 0.4}] [expr {$xp + 0.1}] [expr {$yp + 0.6}]
    rect metal2 [expr {$xp - 0.1}] [expr {$yp + 0.35}] [expr {$xp + 0.1}] [expr {$yp + 0.65}]
    pin upper $gate $xp [expr {$yp + 0.5}]
    return [dict get $terms bbox]
}

# Tap 1 um high, with its pin at the left end.
proc tap {kind x y length net} {
    set x2 [expr {$x + $length}]
    rect ${kind}diff $x $y $x2 [expr {$y + 1.0}]
    rect ${kind}c [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.7}]
    rect metal1 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect via1 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal2 [expr {$x + 0.4}] [expr {$y + 0.3}] [expr {$x + 0.6}] [expr {$y + 0.7}]
    pin upper $net [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Each pin column runs to its net's track, 0.6 um apart. The upper channel
# grows upwards from first, the lower one downwards.
proc channel {channel tracks first direction} {
    set index 0
    foreach net $tracks {
        set yt [expr {$first + $direction * 0.6 * $index}]
        set xs {}
        foreach p [set ::$channel] {
            lassign $p pnet x y
            if {$pnet ne $net} continue
            if {$direction > 0} {
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
            } else {
                rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
            }
            rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            lappend xs $x
        }
        set xl [expr {min([tcl::mathfunc::min {*}$xs] - 0.2, [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set xr [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $xl [expr {$yt - 0.1}] $xr [expr {$yt + 0.1}]
        dict set ::tracks $channel $net [list $xl $yt]
        incr index
    }
}

drc off
snap internal
load $cell

# row of fingers, type width length drain gate source
# The latch pMOS and the latch nMOS meet at the well's edge, which keeps
# OUT1 and OUT2 short. The logic, the tail, the input pair in ABBAABBA between
# dummies, the trim units in common centroid per bit and their switches follow.
set pmos {
    xckp1 1.2 0.13 CLKB CLK VIN
    xckp2_0 2 0.13 STROBE CLKB VIN
    xckp2_1 2 0.13 STROBE CLKB VIN
    xsp 0.6 0.13 TRIMB3 TRIM3 VIN
    xqpa 2 0.13 QM S1 VIN
    xqpb 2 0.13 Q QB QM
    xqbpa 2 0.13 QBM S2 VIN
    xqbpb 2 0.13 QB Q QBM
    xuppa_0 2 0.13 UPM QB VIN
    xuppa_1 2 0.13 UPM QB VIN
    xuppb_0 2 0.13 UP S1 UPM
    xuppb_1 2 0.13 UP S1 UPM
    xdupa_0 2 0.13 DUM Q VIN
    xdupa_1 2 0.13 DUM Q VIN
    xdupb_0 2 0.13 UPDUMMY S2 DUM
    xdupb_1 2 0.13 UPDUMMY S2 DUM
    xb1p 1 0.13 S1 OUT1 VIN
    xb2p 1 0.13 S2 OUT2 VIN
    xro1 0.6 0.2 OUT1 STROBE VIN
    xrx1 1 0.2 X1 STROBE VIN
    xp1 2 0.13 OUT1 OUT2 VIN
    xp2 2 0.13 OUT2 OUT1 VIN
    xrx2 1 0.2 X2 STROBE VIN
    xro2 0.6 0.2 OUT2 STROBE VIN
}
set nmos {
    xn1_0 3 0.25 OUT1 OUT2 X1
    xn2_0 3 0.25 OUT2 OUT1 X2
    xn2_1 3 0.25 OUT2 OUT1 X2
    xn1_1 3 0.25 OUT1 OUT2 X1
    xb1n 0.5 0.13 S1 OUT1 VSS
    xb2n 0.5 0.13 S2 OUT2 VSS
    xqna 2 0.13 Q S1 VSS
    xqnb 1 0.13 Q QB VSS
    xqbna 2 0.13 QB S2 VSS
    xqbnb 1 0.13 QB Q VSS
    xupna 1 0.13 UP QB VSS
    xupnb 1 0.13 UP S1 VSS
    xduna 1 0.13 UPDUMMY Q VSS
    xdunb 1 0.13 UPDUMMY S2 VSS
    xsn 0.5 0.13 TRIMB3 TRIM3 VSS
    xckn1 0.6 0.13 CLKB CLK VSS
    xckn2_0 1 0.13 STROBE CLKB VSS
    xckn2_1 1 0.13 STROBE CLKB VSS
    xtail_0 1.5 0.13 TAIL STROBE VSS
    xtail_1 1.5 0.13 TAIL STROBE VSS
}
set index 0
foreach slot {D A B B A A B B A D} {
    switch $slot {
        A {lappend nmos xin1_$index 2.5 0.5 X1 VREG TAIL}
        B {lappend nmos xin2_$index 2.5 0.5 X2 VREF TAIL}
        D {lappend nmos xpairdummy_$index 2.5 0.5 VSS VSS VSS}
    }
    incr index
}

# The single LSB units sit side by side at the centre, half a pitch off the
# common centroid, and every other bit is mirrored about the centre.
set index 0
foreach slot {D R2 G2 R1 G1 G2 R2 G0 R0 R2 G2 G1 R1 G2 R2 D} {
    set bit [string index $slot 1]
    switch -glob $slot {
        R* {lappend nmos xtr${bit}_$index 0.45 0.5 X2 VREF SR$bit}
        G* {lappend nmos xtg${bit}_$index 0.45 0.5 X1 VREG SG$bit}
        D {lappend nmos xtrimdummy_$index 0.45 0.5 VSS VSS VSS}
    }
    incr index
}
lappend nmos xsr0 0.5 0.13 SR0 TRIM0 NREF xsr1 0.9 0.13 SR1 TRIM1 NREF xsr2 1.8 0.13 SR2 TRIM2 NREF
lappend nmos xsref_0 2 0.13 NREF TRIMB3 TAIL xsref_1 2 0.13 NREF TRIMB3 TAIL
lappend nmos xsg0 0.5 0.13 SG0 TRIM0 NREG xsg1 0.9 0.13 SG1 TRIM1 NREG xsg2 1.8 0.13 SG2 TRIM2 NREG
lappend nmos xsreg_0 2 0.13 NREG TRIM3 TAIL xsreg_1 2 0.13 NREG TRIM3 TAIL

# Every track of a latch or set-reset node has VSS on both sides, so that
# the two sides see equal loads and no coupling across the latch.
set uppernets {VSS CLK CLKB STROBE VIN VREG VSS VREF VSS OUT1 VSS OUT2 VSS S1 VSS S2 VSS Q VSS QB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIMB3}
set lowernets {VSS VIN UP UPM UPDUMMY DUM QM QBM CLKB STROBE TAIL VSS X1 VSS X2 VSS OUT1 VSS OUT2 VSS S1 VSS S2 VSS Q VSS QB VSS TRIMB3 NREF NREG SR0 SR1 SR2 SG0 SG1 SG2}
set bridges {}
foreach net [lsort -unique $uppernets] {
    if {$net in $lowernets} {lappend bridges $net}
}

# Fingers are 0.5 um apart at the diffusion, so that neighbouring source and
# drain columns clear each other by 0.8 um or more.
set top 0
set x 0
set pstart $x
foreach {inst w l drain gate source} $pmos {
    set bb [finger sg13_lv_pmos $inst [expr {$x - 0.31}] $w $l $drain $gate $source]
    set top [expr {max($top, [lindex $bb 3])}]
    set x [expr {[lindex $bb 2] - 0.31 + 0.5}]
}
set pend $x
set xbridge [expr {$x + 1.2}]
set x [expr {$xbridge + 0.8 * [llength $bridges] + 1.3}]
set nstart $x
foreach {inst w l drain gate source} $nmos {
    set bb [finger sg13_lv_nmos $inst $x $w $l $drain $gate $source]
    set top [expr {max($top, [lindex $bb 3])}]
    set x [expr {[lindex $bb 2] + 0.5}]
}
set nend $x

# well and taps above the row
set ytap [expr {$top + 1.2}]
tap ntap [expr {$pstart - 1.5}] $ytap [expr {$pend - $pstart + 1.5}] VIN
rect nwell [expr {$pstart - 1.8}] -0.2 [expr {$pend + 0.3}] [expr {$ytap + 1.3}]
tap ptap [expr {$nstart - 1.0}] $ytap [expr {$nend - $nstart + 1.0}] VSS

# channels, joined between the well and the nMOS by one Metal2 bridge for
# each net that both of them carry
set yupper [expr {$ytap + 2.0}]
set x $xbridge
foreach net $bridges {
    rect metal2 [expr {$x - 0.1}] -1.0 [expr {$x + 0.1}] $yupper
    pin upper $net $x $yupper
    pin lower $net $x -1.0
    set x [expr {$x + 0.8}]
}
channel upper $uppernets $yupper 1
channel lower $lowernets -1.0 -1

# ports on their Metal3 tracks
foreach net $ports {
    if {[dict exists $::tracks upper $net]} {
        lassign [dict get $::tracks upper $net] xp yp
    } else {
        lassign [dict get $::tracks lower $net] xp yp
    }
    box [um [expr {$xp + 0.1}]] [um $yp] [um [expr {$xp + 0.1}]] [um $yp]
    label $net c metal3
    port make
}

select top cell
gds write $cell.gds
quit -noprompt
