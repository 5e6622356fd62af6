# VCO layout, written to build/gds/vco.gds by make from the project's root

# We place one row of devices with every gate contact at the bottom. Each pin
# drops straight down into a channel that holds one Metal2 track per net,
# gates on Metal1 and sources and drains on Metal3. Sizes are in um.

set pitch 0.6
set top_track -0.8
set gap 0.6

# devices in well groups: name, finger width, length, fingers, and the nets
# of drain, gate and source. Multi-finger devices alternate drain and source
# stripes from the left. Each group sits in its own well or substrate strip.
set groups {
    p {
        XP0      2   0.5  1 {PB PB VIN}
        XP1      0.4 0.5  1 {NB PB VIN}
        XPS1     0.4 0.5  1 {ST1 ST1 VIN}
        XPS2     0.4 0.5  1 {VG VG ST1}
    }
    n {
        XN0      1   2    1 {NB NB VSS}
        XNS      1   4    1 {VG NB VSS}
        XNREP    0.3 16   1 {VR NB VSS}
    }
    p {
        XLIM     4   0.5  7 {S PB VIN}
        XPARKP   4   0.13 1 {SP PARKP S}
        DUMMY_L  4   0.5  1 {VIN VIN VIN}
        XIP_1    4   0.5  1 {CC GP SP}
        XIN_1    4   0.5  1 {CC GN SN}
        XREP_1   4   0.5  1 {VR VR VIN}
        XREP_2   4   0.5  1 {VR VR VIN}
        XIN_2    4   0.5  1 {CC GN SN}
        XIP_2    4   0.5  1 {CC GP SP}
        DUMMY_R  4   0.5  1 {VIN VIN VIN}
        XPARKN   4   0.13 1 {SN PARKN S}
        XPD      0.4 0.5  1 {A VG CC}
        XPFB     0.3 0.5  1 {A B VIN}
        XB_P     0.6 0.13 1 {B A VIN}
        XSWB_P   0.6 0.13 1 {SWB SW VIN}
        XRSP_P   0.6 0.13 1 {GP SWB VR}
        XRSN_P   0.6 0.13 1 {GN SWB VR}
    }
    n {
        XRSP_N   0.3 0.13 1 {GP SW VR}
        XRSN_N   0.3 0.13 1 {GN SW VR}
        XSWB_N   0.3 0.13 1 {SWB SW VSS}
        XNRST    0.5 0.13 1 {CC RST VSS}
        XB_N     0.3 0.13 1 {B A VSS}
        XNPRE    1   0.13 1 {A RST VSS}
        XNHOLD   0.3 0.13 1 {A SW VSS}
        XNK      0.3 20   1 {A NB K}
        XNKS     0.3 0.13 1 {K B VSS}
    }
    p {
        XC_P     0.6 0.13 1 {C B VIN}
        XD_P     0.6 0.13 1 {D C VIN}
        XE_P     0.6 0.13 1 {RST D VIN}
        XCKB_P   0.6 0.13 1 {T_CKB RST VIN}
        XMIN_P   0.6 0.13 1 {T_QB RST T_M1}
        XM1_P    0.6 0.13 1 {T_M2 T_M1 VIN}
        XM2_P    0.6 0.13 1 {T_M3 T_M2 VIN}
        XMKP_P   0.6 0.13 1 {T_M3 T_CKB T_M1}
        XSIN_P   0.6 0.13 1 {T_M2 T_CKB T_S1}
        XS1_P    0.6 0.13 1 {Q T_S1 VIN}
        XS2_P    0.6 0.13 1 {T_S3 Q VIN}
        XSKP_P   0.6 0.13 1 {T_S3 RST T_S1}
        XQB_P    0.6 0.13 1 {T_QB Q VIN}
    }
    n {
        XC_N     0.3 0.13 1 {C B VSS}
        XD_N     0.3 0.13 1 {D C VSS}
        XE_N     0.3 0.13 1 {RST D VSS}
        XCKB_N   0.3 0.13 1 {T_CKB RST VSS}
        XMIN_N   0.3 0.13 1 {T_QB T_CKB T_M1}
        XM1_N    0.3 0.13 1 {T_M2 T_M1 VSS}
        XM2_N    0.3 0.13 1 {T_M3 T_M2 VSS}
        XMKP_N   0.3 0.13 1 {T_M3 RST T_M1}
        XSIN_N   0.3 0.13 1 {T_M2 RST T_S1}
        XS1_N    0.3 0.13 1 {Q T_S1 VSS}
        XS2_N    0.3 0.13 1 {T_S3 Q VSS}
        XSKP_N   0.3 0.13 1 {T_S3 T_CKB T_S1}
        XQB_N    0.3 0.13 1 {T_QB Q VSS}
    }
    p {
        XSELB_P  0.6 0.13 1 {SELB CLK_SEL VIN}
        XMUXI_P  0.6 0.13 1 {Q CLK_SEL M}
        XMUXE_P  0.6 0.13 1 {CLK_EXT SELB M}
        XO1_P    0.6 0.13 1 {MB M VIN}
        XO2P     2.4 0.13 1 {CLK MB VIN}
    }
    n {
        XSELB_N  0.3 0.13 1 {SELB CLK_SEL VSS}
        XMUXI_N  0.3 0.13 1 {Q SELB M}
        XMUXE_N  0.3 0.13 1 {CLK_EXT CLK_SEL M}
        XO1_N    0.3 0.13 1 {MB M VSS}
        XO2N     1.2 0.13 1 {CLK MB VSS}
    }
}

# channel tracks, top to bottom
# High-impedance and fast nets alternate with quiet ones to keep coupling low.
set nets {
    VIN GP VAP GN VAN CC PB A NB B ST1 C VG D S RST VR K SP SW SN SWB
    PARKP T_CKB PARKN T_M1 CLK_SEL T_M2 CLK_EXT T_M3 SELB T_S1 VSS T_S3
    T_QB Q M MB CLK
}

set ports {VIN VSS VAP VAN SW PARKP PARKN CLK_EXT CLK_SEL CLK}

# drawing helpers
proc um {args} {
    set out {}
    foreach value $args {lappend out [format %.3fum $value]}
    return $out
}

proc rect {layer x0 y0 x1 y1} {
    box {*}[um $x0 $y0 $x1 $y1]
    paint $layer
}

proc via {layer x y {half_x 0.13} {half_y 0.16}} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y 0.2 0.2
    }
}

proc track_y {net} {
    global nets pitch top_track
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$top_track - $index * $pitch}]
}

proc pin {net x} {
    global pins
    dict lappend pins $net $x
}

# Drop a pin from y down to its track. Metal1 lands with via1, Metal3 with via2.
proc drop {net layer x y} {
    set ty [track_y $net]
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
        via via1 $x $ty 0.16 0.13
    } else {
        rect m3 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] $y
        via via2 $x $ty 0.16 0.13
    }
    pin $net $x
}

proc device_cell {kind w l nf} {
    set generator [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set cell [magic::gencell_makecell sg13g2::$generator w $w l $l nf $nf \
        topc 0 botc 1 viagate 0 conn_gates 0 guard 0]
    load $cell
    select top cell
    set bbox [box values]
    load vco
    return [list $cell $bbox]
}

# Place a row of devices from x and return the right edge. The diffusion
# bottom of every device is at y = 0.55, its gate contacts just below.
proc place_row {kind row x} {
    global gap gaps
    foreach {name w l nf nets} $row {
        lassign [device_cell $kind $w $l $nf] cell bbox
        lassign $bbox llx lly urx ury
        set ox [expr {$x - $llx}]
        set oy [expr {0.55 + $w / 2.0}]
        box {*}[um $ox $oy $ox $oy]
        getcell $cell child 0 0
        identify $name

        lassign $nets drain gate source
        set finger [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$ox + ($k - $nf / 2.0) * $finger}]
            drop [expr {$k % 2 ? $source : $drain}] m3 $sx 0.84
            via via2 $sx 0.84
            set sy [expr {0.55 + max($w, 0.75)}]
            rect m1 [expr {$sx - 0.1}] 0.72 [expr {$sx + 0.1}] $sy
            rect m2 [expr {$sx - 0.1}] 0.72 [expr {$sx + 0.1}] $sy
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$ox + ($k + 0.5 - $nf / 2.0) * $finger}]
            drop $gate m1 $gx 0.4
        }
        set x [expr {$x + $urx - $llx + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
    }
    set gaps [lrange $gaps 0 end-1]
    return [expr {$x - $gap}]
}

# Body tie strip along a row, dropped to its supply track at the left end
proc tap {contact diffusion net x0 x1 y} {
    rect $diffusion $x0 $y $x1 [expr {$y + 1.0}]
    rect m1 $x0 $y $x1 [expr {$y + 1.0}]
    rect $contact [expr {$x0 + 0.07}] [expr {$y + 0.07}] \
        [expr {$x1 - 0.07}] [expr {$y + 0.93}]
    set x [expr {$x0 + 0.4}]
    stack $x [expr {$y + 0.5}] 1 3
    drop $net m3 $x [expr {$y + 0.5}]
}

cellname create vco
load vco
set pins [dict create]

# timing resistor
# XR0 is 25 straight segments of 64 um in series. Magic extracts the PCell's
# bent (snake) form with wrong terminals, so the bends are Metal1 jumpers.
set segments 25
set res_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 64 guard 0 bar 0]
load vco
set res_y 34.0
set head 32.28
for {set k 0} {$k < $segments} {incr k} {
    set rx [expr {0.5 + $k * 1.0}]
    box {*}[um $rx $res_y $rx $res_y]
    getcell $res_cell child 0 0
    identify XR0_$k
    foreach hy [list [expr {$res_y - $head}] [expr {$res_y + $head}]] {
        via m2 $rx $hy 0.2 0.2
    }
    if {$k + 1 < $segments} {
        set jy [expr {$k % 2 ? $res_y - $head : $res_y + $head}]
        rect m1 $rx [expr {$jy - 0.14}] [expr {$rx + 1.0}] [expr {$jy + 0.14}]
    }
}
set res_right [expr {0.5 + ($segments - 1) * 1.0}]
via via2 0.5 [expr {$res_y - $head}]
drop PB m3 0.5 [expr {$res_y - $head}]
via via2 $res_right [expr {$res_y + $head}]
drop VSS m3 $res_right [expr {$res_y + $head}]
set res_box [list 0 [expr {$res_y - 32.7}] [expr {$res_right + 0.5}] [expr {$res_y + 32.7}]]

# well groups, left to right
set gaps {}
set x [expr {$res_right + 3.0}]
foreach {kind row} $groups {
    set x0 $x
    set x1 [place_row $kind $row [expr {$x0 + 1.2}]]
    if {$kind eq "p"} {
        tap nsc nsd VIN $x0 [expr {$x1 + 0.3}] 5.4
        rect nwell [expr {$x0 - 0.4}] 0.1 [expr {$x1 + 0.7}] 6.8
        if {$x0 > 40 && ![info exists core]} {set core [list $x0 $x1]}
        set x [expr {$x1 + 3.2}]
    } else {
        tap psc psd VSS $x0 [expr {$x1 + 0.3}] 2.6
        set x [expr {$x1 + 2.5}]
    }
}

# MIM capacitors over the core group
# XCKP and XCKN sit side by side in the same orientation. Each top plate is
# taken out on TopMetal1 to the right, each bottom plate on Metal5 below. A
# Metal4 jog takes each terminal to a free gap between devices, where Metal3
# drops into the channel.
proc cap_drop {net x y} {
    global gaps used
    set best {}
    foreach gx $gaps {
        if {$gx in $used} continue
        if {$best eq {} || abs($gx - $x) < abs($best - $x)} {set best $gx}
    }
    lappend used $best
    stack $x $y 4 5
    rect m4 [expr {min($x, $best) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($x, $best) + 0.2}] [expr {$y + 0.2}]
    via via3 $best $y 0.2 0.2
    drop $net m3 $best $y
}

set used {}
set cap_10 [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
set cap_5 [magic::gencell_makecell sg13g2::cap_cmim w 5 l 5]
load vco
set left [expr {[lindex $core 0] + 1.0}]
foreach {name cell half top bottom} [list \
        XCKP $cap_10 5.6 GP VAP XCKN $cap_10 5.6 GN VAN XCC $cap_5 3.1 CC VSS] {
    set cx [expr {$left + $half}]
    set cy [expr {8.0 + $half}]
    box {*}[um $cx $cy $cx $cy]
    getcell $cell child 0 0
    identify $name

    set tx [expr {$cx + $half + 1.2}]
    rect m6 [expr {$cx + $half - 0.8}] [expr {$cy - 1.0}] [expr {$tx + 1.0}] [expr {$cy + 1.0}]
    rect m5 [expr {$tx - 0.7}] [expr {$cy - 0.7}] [expr {$tx + 0.7}] [expr {$cy + 0.7}]
    via via5 $tx $cy 0.5 0.5
    cap_drop $top $tx $cy

    set by [expr {$cy - $half - 0.8}]
    rect m5 [expr {$cx - 0.7}] [expr {$by - 0.4}] [expr {$cx + 0.7}] [expr {$cy - $half + 0.1}]
    cap_drop $bottom $cx $by
    set left [expr {$tx + 4.0}]
}

# channel tracks over the span of their pins
foreach net [dict keys $pins] {
    set xs [lsort -real [dict get $pins $net]]
    set y [track_y $net]
    set x0 [expr {[lindex $xs 0] - 0.3}]
    set x1 [expr {max([lindex $xs end] + 0.3, $x0 + 1.0)}]
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    if {$net in $ports} {
        box {*}[um $x0 [expr {$y - 0.1}] [expr {$x0 + 0.2}] [expr {$y + 0.1}]]
        label $net c metal2
    }
}

# ports in the subcircuit's order
set order 1
foreach net $ports {
    findlabel $net
    port make $order
    incr order
}

select top cell
puts "vco: [box values]"
file mkdir build/gds
gds write build/gds/vco.gds
exec klayout -b -r layout/extblock.py -rd gds=build/gds/vco.gds \
    -rd box=[join $res_box ,]
quit -noprompt
