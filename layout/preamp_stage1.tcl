# Stage 1 of the preamplifier. The devices stand in one row with their gate
# contacts on top, over a channel of one Metal3 track per net, and the
# capacitor array lies below the channel.

set cell preamp_stage1
set tracks {VIN X G VREF VREG A SWB SW SWAB SWA T VAP VSS}
set ports {VIN VSS VREF VREG SW SWB SWA SWAB X G VAP}

# helpers
source [file join [file dirname [info script]] preamp_procs.tcl]

# Gate contact on top. Next to a short channel there is no room for a third
# column, so the gate rises 0.3 um on Metal1, clear of the source, and jogs
# right by the offset. Such devices are drawn without the generator's gate via.
proc gatepin {terms name net {offset 0}} {
    lassign [dict get $terms $name] x y
    if {$offset == 0} {
        pin $net $x $y
        return
    }
    set xg [expr {$x + $offset}]
    rect metal1 [expr {$x - 0.215}] [expr {$y + 0.0}] [expr {$xg + 0.25}] [expr {$y + 0.45}]
    rect via1 [expr {$xg - 0.1}] [expr {$y + 0.225}] [expr {$xg + 0.1}] [expr {$y + 0.425}]
    pin $net $xg [expr {$y + 0.325}]
}

# Each pin column runs up or down to its net's track. Tracks are 0.6 um apart.
proc channel {tracks top} {
    set index 0
    foreach net $tracks {
        set yt [expr {$top - 0.6*$index}]
        set xs {}
        foreach p $::pins {
            lassign $p pnet x y
            if {$pnet ne $net} continue
            set y1 [expr {min($y, $yt) - 0.15}]
            set y2 [expr {max($y, $yt) + 0.15}]
            rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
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

drc off
snap internal
load $cell

# pMOS devices
set p1 [device sg13_lv_pmos xp1 1.5 0 w 1.5 l 0.5 nf 2 topc 1 botc 0]
set p3 [device sg13_lv_pmos xp3 5.0 0 w 2 l 0.13 topc 1 botc 0 viagate 0]
set p4 [device sg13_lv_pmos xp4 7.3 0 w 1 l 0.13 topc 1 botc 0 viagate 0]
set p5 [device sg13_lv_pmos xp5 9.6 0 w 1 l 0.13 topc 1 botc 0 viagate 0]

# nMOS devices
set n1 [device sg13_lv_nmos xn1 13.6 0 w 1 l 1 nf 2 topc 1 botc 0]
set n2 [device sg13_lv_nmos xn2 17.3 0 w 0.6 l 9.5 topc 1 botc 0]
set n3 [device sg13_lv_nmos xn3 28.3 0 w 1 l 0.13 topc 1 botc 0 viagate 0]
set n4 [device sg13_lv_nmos xn4 30.2 0 w 0.5 l 0.13 topc 1 botc 0 viagate 0]
set n5 [device sg13_lv_nmos xn5 32.1 0 w 0.5 l 0.13 topc 1 botc 0 viagate 0]

# well and taps
tap ntap 0 0 VIN
rect nwell -0.31 -0.6 11.6 4.3
tap ptap 12.2 0 VSS
tap ptap 34.0 0 VSS

# inverter, drains in the middle of each pair of fingers
diffpin $p1 D0 VIN
diffpin $p1 S1 VAP
rightpin $p1 VIN
gatepin $p1 G0 G
gatepin $p1 G1 G
diffpin $n1 D0 T
diffpin $n1 S1 VAP
rightpin $n1 T
gatepin $n1 G0 G
gatepin $n1 G1 G
diffpin $n2 D T
diffpin $n2 S VSS
gatepin $n2 G VREF

# reset switch
diffpin $p3 D X
diffpin $p3 S VAP
gatepin $p3 G SWB 0.75
diffpin $n3 D X
diffpin $n3 S VAP
gatepin $n3 G SW 0.75

# input switches
diffpin $p4 D A
diffpin $p4 S VREF
gatepin $p4 G SWAB 0.75
diffpin $n4 D A
diffpin $n4 S VREF
gatepin $n4 G SWA 0.75
diffpin $p5 D A
diffpin $p5 S VREG
gatepin $p5 G SWA 0.75
diffpin $n5 D A
diffpin $n5 S VREG
gatepin $n5 G SWAB 0.75

# Capacitor array. Cf sits in the middle of a 3 x 3 grid of equal units and
# the seven Cin units around it, with the lower right corner left empty.
set pitch 9.0
set x0 8.0
set ytop -13.5
proc unit {row col} {
    return [list [expr {$::x0 + $::pitch*$col}] [expr {$::ytop - 8.0 - $::pitch*$row}]]
}
set cin {{0 0} {0 1} {0 2} {1 0} {1 2} {2 0} {2 1}}
set index 1
foreach rc $cin {
    lassign [unit {*}$rc] x y
    device cap_cmim xcin$index $x $y w 6.8 l 6.8
    incr index
}
lassign [unit 1 1] x y
device cap_cmim xcf $x $y w 6.8 l 6.8

# Cin bottom plates joined on Metal5 across the gaps
foreach {a b} {{0 0} {0 1}  {0 1} {0 2}  {0 2} {1 2}  {0 0} {1 0}  {1 0} {2 0}  {2 0} {2 1}} {
    lassign [unit {*}$a] xa ya
    lassign [unit {*}$b] xb yb
    if {$ya == $yb} {
        rect metal5 [expr {$xa + 7.5}] [expr {$ya + 3.0}] [expr {$xb + 0.5}] [expr {$ya + 5.0}]
    } else {
        rect metal5 [expr {$xa + 3.0}] [expr {$yb + 7.5}] [expr {$xa + 5.0}] [expr {$ya + 0.5}]
    }
}

# top plates, all on X, joined on TopMetal1
foreach rc {{0 0} {0 1} {0 2} {1 0} {1 1} {1 2} {2 0} {2 1}} {
    lassign [unit {*}$rc] x y
    rect metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 7.2}] [expr {$y + 7.2}]
}
foreach {a b} {{0 0} {0 1}  {0 1} {0 2}  {1 0} {1 1}  {1 1} {1 2}  {2 0} {2 1}  {0 0} {1 0}  {1 0} {2 0}  {0 1} {1 1}  {1 1} {2 1}  {0 2} {1 2}} {
    lassign [unit {*}$a] xa ya
    lassign [unit {*}$b] xb yb
    if {$ya == $yb} {
        rect metal6 [expr {$xa + 7.0}] [expr {$ya + 3.0}] [expr {$xb + 1.0}] [expr {$ya + 5.0}]
    } else {
        rect metal6 [expr {$xa + 3.0}] [expr {$yb + 7.0}] [expr {$xa + 5.0}] [expr {$ya + 1.0}]
    }
}

# X, A and Cf's bottom plate run right above the array on TopMetal1, Metal5
# and Metal4, and drop through via stacks beyond the device row, where no
# device column comes down.
lassign [unit 0 2] x y
rect metal6 [expr {$x + 3.0}] [expr {$y + 7.0}] [expr {$x + 5.0}] [expr {$ytop + 2.5}]
rect metal6 [expr {$x + 3.0}] [expr {$ytop + 2.5}] 37.32 [expr {$ytop + 4.14}]
stack 36.5 [expr {$ytop + 3.32}] 6 X

lassign [unit 0 1] x y
rect metal5 [expr {$x + 8.0}] [expr {$y + 5.0}] [expr {$x + 9.0}] [expr {$ytop + 1.8}]
rect metal5 [expr {$x + 8.0}] [expr {$ytop + 1.4}] 40.3 [expr {$ytop + 1.8}]
stack 40.0 [expr {$ytop + 1.6}] 5 A

lassign [unit 1 1] x y
rect metal5 [expr {$x + 0.0}] [expr {$y + 7.3}] [expr {$x + 0.6}] [expr {$y + 8.0}]
rect metal4 [expr {$x - 1.0}] [expr {$y + 7.3}] [expr {$x + 0.6}] [expr {$y + 8.0}]
rect via4 [expr {$x + 0.2}] [expr {$y + 7.55}] [expr {$x + 0.4}] [expr {$y + 7.75}]
rect metal4 [expr {$x - 0.8}] [expr {$y + 7.3}] [expr {$x - 0.2}] [expr {$ytop + 0.75}]
rect metal4 [expr {$x - 0.8}] [expr {$ytop + 0.45}] 43.8 [expr {$ytop + 0.75}]
stack 43.5 [expr {$ytop + 0.6}] 4 VAP

channel $tracks -1.2
foreach net $ports { portlabel $net }

select top cell
gds write $cell.gds
quit -noprompt
