# VCO layout, written to build/gds/vco.gds by make from the project's root

# We draw a pMOS row over a shared channel and an nMOS row under it, with every
# gate contact facing the channel. The long bias nMOS sit in a second row under
# the VSS rail and reach the channel on Metal3. Gates drop on Metal1, sources
# and drains on Metal3, and the channel tracks are Metal2. An inverter stacks
# its pMOS over its nMOS, so its input and output run straight through, and
# the logic's transmission gates and the detector stack the same way. Right of
# the CC lead each pMOS column comes down to the highest track that passes it,
# so the fast nets' drops stay short. Sizes are in um.

set pitch 0.6
set gap 0.6
set n2_top 0.0
set vss_rail {0.8 1.8}
set n_top 3.4

# A stacked column with two gate nets steps its gate drops this far to either
# side of the centre and is wider by riser less 0.25 on each side. The drops
# then pass each other and clear the other gate's contact by the Metal1 space.
set riser 0.5

# columns, left to right
# p and n are one device (name, finger width, length, fingers, and the nets of
# drain, gate and source; stripes alternate drain and source from the left),
# inv is a stacked pair of them, tg a stacked transmission gate (the nets of
# its two sides, then the nMOS and pMOS gates), pn a pMOS over an nMOS with
# their own gates and their left stripes in line, and lead keeps a slot for a
# capacitor lead.
set columns {
    p    {XP0     2   0.5  1 {PB PB VIN}}
    p    {XP1     0.4 0.5  1 {NB PB VIN}}
    p    {XPS1    0.4 0.5  1 {ST1 ST1 VIN}}
    p    {XPS2    0.4 0.5  1 {VG VG ST1}}
    p    {XLIM    3.96 0.5 7 {S PB VIN}}
    lead GP
    lead GN
    p    {XPARKP  4   0.13 1 {SP PARKP S}}
    p    {XPARKN  4   0.13 1 {SN PARKN S}}
    dummy {DUMMY_L 4  0.5  1 {VIN VIN VIN}}
    p    {XIP_1   4   0.5  1 {CC GP SP}}
    p    {XIN_1   4   0.5  1 {CC GN SN}}
    p    {XREP_1  4   0.5  1 {VR VR VIN}}
    p    {XREP_2  4   0.5  1 {VR VR VIN}}
    p    {XIN_2   4   0.5  1 {CC GN SN}}
    p    {XIP_2   4   0.5  1 {CC GP SP}}
    dummy {DUMMY_R 4  0.5  1 {VIN VIN VIN}}
    inv  {XSWB    SWB SW}
    tg   {XRSP    GP VR SW SWB}
    tg   {XRSN    GN VR SW SWB}
    lead CC
    n    {XNRST   0.5 0.13 1 {CC RST VSS}}
    pn   {{XPD    0.4 0.5  1 {A VG CC}} {XNHOLD 0.3 0.13 1 {A SW VSS}}}
    pn   {{XPFB   0.3 0.5  1 {A B VIN}} {XNPRE  1   0.13 1 {A RST VSS}}}
    inv  {XB      B A}
    n    {XNKS    0.3 0.13 1 {K B VSS}}
    inv  {XC      C B}
    inv  {XD      D C}
    inv  {XE      RST D}
    inv  {XCKB    T_CKB RST}
    tg   {XMIN    T_QB T_M1 T_CKB RST}
    inv  {XM1     T_M2 T_M1}
    tg   {XMKP    T_M3 T_M1 RST T_CKB}
    inv  {XM2     T_M3 T_M2}
    tg   {XSIN    T_M2 T_S1 RST T_CKB}
    inv  {XS1     Q T_S1}
    tg   {XSKP    T_S3 T_S1 T_CKB RST}
    inv  {XS2     T_S3 Q}
    inv  {XQB     T_QB Q}
    inv  {XSELB   SELB CLK_SEL}
    tg   {XMUXI   Q M SELB CLK_SEL}
    tg   {XMUXE   CLK_EXT M CLK_SEL SELB}
    inv  {XO1     MB M}
    inv  {XO2     CLK MB 2.4 1.2}
}

# long bias nMOS under the VSS rail, right-aligned to the first logic column
set lower {
    {XN0    1   2    1 {NB NB VSS}}
    {XNS    1   4    1 {VG NB VSS}}
    {XNREP  0.3 16   1 {VR NB VSS}}
    {XNK    0.3 20   1 {K NB A}}
}

set ports {VIN VSS VAP VAN SW PARKP PARKN CLK_EXT CLK_SEL CLK}

# drawing helpers
proc um {args} {
    set out {}
    foreach value $args {lappend out [format %.3fum $value]}
    return $out
}

proc rect {layer x0 y0 x1 y1} {
    if {$::dry} return
    box {*}[um [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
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

# A pin is a vertical wire that will run from y to its net's track.
proc pin {net layer x y} {
    global pins
    lappend pins [list $net $layer $x $y]
}

proc device_cell {kind w l nf contact} {
    global cells
    set key [list $kind $w $l $nf $contact]
    if {![dict exists $cells $key]} {
        set generator [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set top [expr {$contact eq "top"}]
        dict set cells $key [magic::gencell_makecell sg13g2::$generator \
            w $w l $l nf $nf topc $top botc [expr {!$top}] \
            viagate 0 conn_gates 0 guard 0]
        load vco
    }
    return [dict get $cells $key]
}

proc half_width {l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# Place one device centred on x. The row sets its facing edge (the diffusion
# edge next to the gate contacts) and the rail edge its sources run to.
# Stripes are lengthened to 0.8 um for Metal1 and Metal2 minimum area.
proc place {row spec x} {
    global p_bottom n_top n2_top vin_rail vss_rail
    lassign $spec name w l nf nets riser
    if {$riser eq ""} {set riser 0}
    lassign $nets drain gate source
    switch $row {
        p  {set kind p; set contact bottom; set edge $p_bottom; set dir 1
            set rail [lindex $vin_rail 0]}
        n  {set kind n; set contact top; set edge $n_top; set dir -1
            set rail [lindex $vss_rail 1]}
        n2 {set kind n; set contact bottom; set edge [expr {$n2_top - $w}]
            set dir 1; set rail [lindex $vss_rail 0]}
    }
    set cell [device_cell $kind $w $l $nf $contact]
    set centre [expr {$edge + $dir * $w / 2.0 + ($contact eq "top" ? 0.095 : -0.095)}]
    if {!$::dry} {
        box {*}[um $x $centre $x $centre]
        getcell $cell child 0 0
        identify $name
    }

    set finger [expr {$l + 0.38}]
    set far [expr {$edge + $dir * (max($w, 0.8) - 0.045)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $finger}]
        set net [expr {$k % 2 ? $source : $drain}]
        foreach layer {m1 m2} {
            rect $layer [expr {$sx - 0.1}] [expr {$edge + $dir * 0.045}] [expr {$sx + 0.1}] $far
        }
        if {$net in {VIN VSS}} {
            rect m1 [expr {$sx - 0.1}] [expr {$edge + $dir * 0.1}] [expr {$sx + 0.1}] $rail
            continue
        }
        if {$row eq "n2"} {
            set vy [expr {$far - 0.16}]
        } else {
            set vy [expr {$edge + $dir * 0.2}]
        }
        via via2 $sx $vy
        pin $net m3 $sx $vy
    }

    set gy [expr {$contact eq "top" ? $edge + 0.22 : $edge - 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $finger + $riser}]
        if {$row eq "n2"} {
            via via1 $gx $gy 0.16 0.13
            via via2 $gx $gy 0.16 0.13
            via m2 $gx $gy 0.2 0.2
            pin $gate m3 $gx $gy
        } else {
            if {$riser != 0} {
                set x0 [expr {$gx - $riser}]
                rect m1 [expr {min($x0, $gx) - 0.16}] [expr {$gy - 0.08}] \
                    [expr {max($x0, $gx) + 0.16}] [expr {$gy + 0.08}]
            }
            pin $gate m1 $gx $gy
        }
    }
}

# Dummies take their gate contact at the top, so one Metal1 block ties
# stripes and gate to the VIN rail.
proc place_dummy {spec x} {
    global p_bottom vin_rail
    lassign $spec name w l nf
    set cell [device_cell p $w $l $nf top]
    set centre [expr {$p_bottom + $w / 2.0 + 0.095}]
    if {!$::dry} {
        box {*}[um $x $centre $x $centre]
        getcell $cell child 0 0
        identify $name
    }
    set half [expr {[half_width $l $nf] - 0.15}]
    rect m1 [expr {$x - $half - 0.15}] [expr {$p_bottom + $w - 0.2}] \
        [expr {$x + $half + 0.15}] [lindex $vin_rail 0]
}

# Body tie strip
proc tap {contact diffusion x0 x1 y0 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] \
        [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

cellname create vco
load vco
set cells [dict create]
set pins {}
set leads [dict create]

# column widths and centres
set x 42.0
set centres {}
set halves {}
foreach {type spec} $columns {
    switch $type {
        lead  {set half 0.2}
        inv   {set half [half_width 0.13 1]}
        tg    {set half [expr {[half_width 0.13 1] + $riser - 0.25}]}
        pn    {
            set half 0
            foreach device $spec {
                lassign $device name w l nf
                set half [expr {max($half, [half_width $l $nf] + $riser - 0.25)}]
            }
        }
        default {lassign $spec name w l nf; set half [half_width $l $nf]}
    }
    lappend centres [expr {$x + $half}]
    lappend halves $half
    if {[lindex $spec 0 0] eq "XPD"} {set lower_right [expr {$x + $half - 0.44}]}
    set x [expr {$x + 2 * $half + $gap}]
}
set right [expr {$x - $gap}]

# The lower row ends with XNK's drain under XPD's, so A rises where it drops.
# XNREP moves left by lower_space so that its VR riser clears XP1's NB drop.
set lower_space 1.0
set lower_x $lower_right
set lower_centres {}
foreach spec [lreverse $lower] {
    lassign $spec name w l nf
    set half [half_width $l $nf]
    if {$name eq "XNREP"} {set lower_x [expr {$lower_x - $lower_space}]}
    set lower_centres [linsert $lower_centres 0 [expr {$lower_x - $half}]]
    set lower_x [expr {$lower_x - 2 * $half - $gap}]
}
set left [expr {min($lower_x + $gap, 0.0)}]

# timing resistor geometry
# XR0 is 32 straight segments of 50 um in series, so both ends sit at the
# bottom. Magic extracts the PCell's bent (snake) form with wrong terminals,
# so the bends are Metal1 jumpers. PB is the right end, VSS the left.
set segments 32
set res_head 25.28
set res_x0 0.5
set pb_x [expr {$res_x0 + $segments - 1}]

# pins of the rows, drawn at their final heights once the channel is known
proc draw_rows {} {
    global columns centres lower lower_centres pins res_x0 segments pb_x res_bottom
    global leads vin_rail cap_half riser p_bottom heights
    set pins {}
    set index 0
    foreach {type spec} $columns {
        set x [lindex $centres $index]
        set p_bottom [lindex $heights $index]
        incr index
        switch $type {
            p     {place p $spec $x}
            n     {place n $spec $x}
            dummy {place_dummy $spec $x}
            lead  {
                dict set leads $spec $x
                pin $spec m3 $x [expr {[lindex $vin_rail 1] + 2.0 + [dict get $cap_half $spec]}]
            }
            inv   {
                lassign $spec name out in pw nw
                if {$pw eq ""} {set pw 0.6; set nw 0.3}
                place p [list ${name}_P $pw 0.13 1 [list $out $in VIN]] $x
                place n [list ${name}_N $nw 0.13 1 [list $out $in VSS]] $x
            }
            pn    {
                lassign $spec upper lower_device
                lassign $upper name w l_p nf_p
                lassign $lower_device name w l_n nf_n
                set shift [expr {($nf_n * ($l_n + 0.38) - $nf_p * ($l_p + 0.38)) / 2.0}]
                place p [concat $upper $riser] $x
                place n [concat $lower_device -$riser] [expr {$x + $shift}]
            }
            tg    {
                lassign $spec name a b gate_n gate_p
                place p [list ${name}_P 0.6 0.13 1 [list $a $gate_p $b] $riser] $x
                place n [list ${name}_N 0.3 0.13 1 [list $a $gate_n $b] -$riser] $x
            }
        }
    }
    foreach spec $lower x $lower_centres {
        place n2 $spec $x
    }
    via via2 $pb_x $res_bottom 0.2 0.2
    pin PB m3 $pb_x $res_bottom
}

# Left-edge packing: nets that do not overlap share a track.
proc pack {} {
    global pins
    set spans [dict create]
    foreach item $pins {
        lassign $item net layer x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x - 0.35)}] [expr {max($x1, $x + 0.35)}]]
        } else {
            dict set spans $net [list [expr {$x - 0.35}] [expr {$x + 0.35}]]
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] \
        {list $net [lindex [dict get $spans $net] 0]}]]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] x0 x1
        set x1 [expr {max($x1, $x0 + 1.0)}]
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.3 > $x0} {incr track}
        if {$track == [llength $ends]} {lappend ends $x1} {lset ends $track $x1}
        dict set tracks $net [list $track $x0 $x1]
    }
    return [list [llength $ends] $tracks]
}

proc track_y {track} {
    global n_top pitch
    return [expr {$n_top + 0.55 + $track * $pitch}]
}

# A dry pass at a nominal height gives the pin list, then the real one draws.
set cap_half {GP 5.6 GN 5.6 CC 3.1}
set dry 1
set p_high 20.0
set heights [lrepeat [llength $centres] $p_high]
set vin_rail {24.6 25.6}
set res_bottom 21.0
draw_rows
lassign [pack] count tracks

# logic skyline
# Right of the CC lead each pMOS column sits just over the highest track that
# passes it, so the drops of the fast nets cross no empty channel.
set dry 0
set p_high [expr {[track_y [expr {$count - 1}]] + 0.55}]
set heights {}
set index 0
foreach {type spec} $columns {
    set x [lindex $centres $index]
    set half [expr {[lindex $halves $index] + 0.3}]
    set top 0
    dict for {net span} $tracks {
        lassign $span track x0 x1
        if {$x1 > $x - $half && $x0 < $x + $half} {set top [expr {max($top, $track)}]}
    }
    if {$x < [dict get $leads CC]} {set top [expr {$count - 1}]}
    lappend heights [expr {[track_y $top] + 0.55}]
    incr index
}
set vin_rail [list [expr {$p_high + 4.6}] [expr {$p_high + 5.6}]]
set res_bottom [expr {$p_high + 1.0}]
set res_y [expr {$res_bottom + $res_head}]
draw_rows
set p_bottom $p_high
puts "vco: $count tracks"

# resistor segments and jumpers
set res_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 50 guard 0 bar 0]
load vco
for {set k 0} {$k < $segments} {incr k} {
    set rx [expr {$pb_x - $k}]
    box {*}[um $rx $res_y $rx $res_y]
    getcell $res_cell child 0 0
    identify XR0_$k
    foreach hy [list [expr {$res_y - $res_head}] [expr {$res_y + $res_head}]] {
        via m2 $rx $hy 0.2 0.2
    }
    if {$k + 1 < $segments} {
        set jy [expr {$k % 2 ? $res_y - $res_head : $res_y + $res_head}]
        rect m1 $rx [expr {$jy - 0.14}] [expr {$rx - 1.0}] [expr {$jy + 0.14}]
    }
}
rect m1 [expr {$res_x0 - 0.15}] [lindex $vss_rail 0] [expr {$res_x0 + 0.15}] $res_bottom
set res_box [list [expr {$res_x0 - 0.5}] [expr {$res_y - 25.7}] \
    [expr {$pb_x + 0.5}] [expr {$res_y + 25.7}]]

# rails and well
tap psc psd $left $right {*}$vss_rail
set p_left [lindex $centres 0]
tap nsc nsd [expr {$p_left - 2.0}] $right {*}$vin_rail
rect nwell [expr {$p_left - 2.4}] [expr {$p_bottom - 0.5}] [expr {$right + 0.4}] \
    [expr {[lindex $vin_rail 1] + 0.3}]
foreach x $centres half $halves height $heights {
    if {$height < $p_high} {
        rect nwell [expr {$x - $half - 0.31}] [expr {$height - 0.5}] [expr {$x + $half + 0.31}] $p_bottom
    }
}

# MIM capacitors above the VIN rail
# XCKP and XCKN sit side by side in the same orientation, with XCC to their
# right over the CC lead. Each top plate leaves on TopMetal1 to the right and
# steps down to Metal4, which jogs to its lead slot in the pMOS row. The
# coupling capacitors' bottom plates carry the VAP and VAN labels.
set cap_10 [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
set cap_5 [magic::gencell_makecell sg13g2::cap_cmim w 5 l 5]
load vco
set cc_x [expr {[dict get $leads CC] - 4.3}]
set cn_x [expr {$cc_x - 13.9}]
set cp_x [expr {$cn_x - 16.4}]
set base [expr {[lindex $vin_rail 1] + 2.0}]
foreach {name cell half cx top bottom} [list \
        XCKP $cap_10 5.6 $cp_x GP VAP XCKN $cap_10 5.6 $cn_x GN VAN XCC $cap_5 3.1 $cc_x CC VSS] {
    set cy [expr {$base + $half}]
    box {*}[um $cx $cy $cx $cy]
    getcell $cell child 0 0
    identify $name

    set tx [expr {$cx + $half + 1.2}]
    rect m6 [expr {$cx + $half - 0.8}] [expr {$cy - 1.0}] [expr {$tx + 1.0}] [expr {$cy + 1.0}]
    rect m5 [expr {$tx - 0.7}] [expr {$cy - 0.7}] [expr {$tx + 0.7}] [expr {$cy + 0.7}]
    via via5 $tx $cy 0.5 0.5
    stack $tx $cy 4 5
    set slot [dict get $leads $top]
    rect m4 [expr {min($tx, $slot) - 0.2}] [expr {$cy - 0.2}] [expr {max($tx, $slot) + 0.2}] [expr {$cy + 0.2}]
    via via3 $slot $cy 0.2 0.2

    set by [expr {$cy - $half - 0.8}]
    rect m5 [expr {$cx - 0.7}] [expr {$by - 0.4}] [expr {$cx + 0.7}] [expr {$cy - $half + 0.1}]
    if {$bottom eq "VSS"} {
        stack $cx $by 4 5
        rect m4 [expr {$cx - 0.2}] [lindex $vss_rail 0] [expr {$cx + 0.2}] $by
        stack $cx [expr {[lindex $vss_rail 0] + 0.5}] 1 4
    } else {
        box {*}[um [expr {$cx - 0.1}] [expr {$by - 0.1}] [expr {$cx + 0.1}] [expr {$by + 0.1}]]
        label $bottom c metal5
    }
}

# drops and tracks
# A drop and a foreign wire of the same layer closer than 0.48 um would
# short or break spacing, so the script stops there.
set wires [list [list VSS m1 $res_x0 [lindex $vss_rail 0] $res_bottom] \
    [list VSS m3 $cc_x [lindex $vss_rail 0] [lindex $vss_rail 1]]]
foreach item $pins {
    lassign $item net layer x y
    lassign [dict get $tracks $net] track
    set ty [track_y $track]
    # Metal1 drops are as wide as their via's Metal1, so no notch is left
    # where a stacked gate's jog meets a track just above it.
    set half [expr {$layer eq "m1" ? 0.16 : 0.1}]
    rect $layer [expr {$x - $half}] $ty [expr {$x + $half}] $y
    via [expr {$layer eq "m1" ? "via1" : "via2"}] $x $ty 0.16 0.13
    foreach other $wires {
        lassign $other onet olayer ox oy0 oy1
        if {$onet ne $net && $olayer eq $layer && abs($ox - $x) < 0.48
                && max($oy0, min($y, $ty)) < min($oy1, max($y, $ty))} {
            error "$net and $onet meet on $layer at x = $x"
        }
    }
    lappend wires [list $net $layer $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
}
dict for {net span} $tracks {
    lassign $span track x0 x1
    set y [track_y $track]
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    if {$net in $ports} {
        box {*}[um $x0 [expr {$y - 0.1}] [expr {$x0 + 0.2}] [expr {$y + 0.1}]]
        label $net c metal2
    }
}

# supply labels
box {*}[um [expr {$p_left - 2.0}] [lindex $vin_rail 0] [expr {$p_left - 1.8}] [lindex $vin_rail 1]]
label VIN c metal1
box {*}[um $left [lindex $vss_rail 0] [expr {$left + 0.2}] [lindex $vss_rail 1]]
label VSS c metal1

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
