# Comparator layout, placement of the matched rows

drc off
snap internal
cellname create comp
load comp
select top cell
box position 0 0

proc place {name device x y args} {
    box position ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args guard 0 viasrc 0 viadrn 0 viagate 0
}

# substrate tie strip, Metal1 on top
proc tie {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint psubdiff
    box [expr {$x0 + 0.2}]um [expr {$y0 + 0.1}]um [expr {$x1 - 0.2}]um [expr {$y1 - 0.1}]um
    paint psc
}

# input pair, ABBAABBA between dummies
# XIN1 (A) and XIN2 (B) are drawn as four 2.5 um fingers each, which LVS
# merges into the schematic's ng=4 devices.
set pitch 2.2
set order {D A B B A A B B A D}
set x 0
set index 0
foreach slot $order {
    switch $slot {
        A {set name xin1_$index}
        B {set name xin2_$index}
        D {set name xpairdummy_$index}
    }
    place $name sg13_lv_nmos $x 0 w 2.5 l 0.5 nf 1
    set x [expr {$x + $pitch}]
    incr index
}

# trim units, common centroid per bit
# The single LSB units sit side by side at the centre, half a pitch off the
# common centroid; every other bit is mirrored about the centre.
set pitch 1.6
set order {D R2 G2 R1 G1 G2 R2 G0 R0 R2 G2 G1 R1 G2 R2 D}
set x 0
set index 0
foreach slot $order {
    switch -glob $slot {
        R* {set name xtr[string index $slot 1]_$index}
        G* {set name xtg[string index $slot 1]_$index}
        D {set name xtrimdummy_$index}
    }
    place $name sg13_lv_nmos $x 5 w 0.5 l 0.5 nf 1
    set x [expr {$x + $pitch}]
    incr index
}

# latch nMOS, tail and trim switches
place xn1 sg13_lv_nmos 0 9 w 6 l 0.25 nf 2
place xn2 sg13_lv_nmos 4 9 w 6 l 0.25 nf 2
place xtail sg13_lv_nmos 8 9 w 3 l 0.13 nf 2
set x 12
foreach {name width fingers} {xsr0 0.5 1 xsr1 1 1 xsr2 2 1 xsref 4 2 xsg0 0.5 1 xsg1 1 1 xsg2 2 1 xsreg 4 2} {
    place $name sg13_lv_nmos $x 9 w $width l 0.13 nf $fingers
    set x [expr {$x + 3.0}]
}

# substrate ties between the rows
tie -1 -1.5 37 -0.9
tie -1 3.6 37 4.2
tie -1 7.6 37 8.2

gds write $::env(GDS)
quit -noprompt
