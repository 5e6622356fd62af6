# Stage 2 of the preamplifier. Devices stand in one row with their gate
# contacts on top. Every terminal drops on its own Metal2 column into the
# channel below, where each net has one Metal3 track.

set cell preamp_stage2
set tracks {VIN PB S6 VAP VAN VREF VSS}
set ports {VIN VSS VREF VAP VAN}

# helpers
source [file join [file dirname [info script]] preamp_procs.tcl]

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

drc off
snap internal
load $cell

# devices
set unit [device sg13_lv_pmos xp9 1.5 0 w 0.6 l 0.5 topc 1 botc 0]
set limit [device sg13_lv_pmos xp8 3.8 0 w 10 l 0.5 nf 2 topc 1 botc 0]
set pmos [device sg13_lv_pmos xp6 8.0 0 w 2.4 l 0.5 topc 1 botc 0]
set diode [device sg13_lv_nmos xn6 12.5 0 w 0.9 l 1.0 topc 1 botc 0]
set sink [device sg13_lv_nmos xn7 15.5 0 w 0.3 l 40 topc 1 botc 0]
set bias [device sg13_lv_nmos xn9 59.0 0 w 0.3 l 40 topc 1 botc 0]

# well and taps
tap ntap 0 0 VIN
rect nwell -0.31 -0.6 10.1 11.5
tap ptap 10.8 0 VSS
tap ptap 17.0 -1.5 VSS 38.0
tap ptap 57.3 0 VSS
tap ptap 60.5 -1.5 VSS 38.0
tap ptap 100.8 0 VSS

# cap mirror, XP8's outer diffusions are its sources
diffpin $unit D PB
diffpin $unit S VIN
gatepin $unit G PB
diffpin $limit D0 VIN
diffpin $limit S1 S6
rightpin $limit VIN
gatepin $limit G0 PB
gatepin $limit G1 PB

# pins
diffpin $pmos D VAN
diffpin $pmos S S6
gatepin $pmos G VAP
diffpin $diode D VAN
diffpin $diode S VSS
gatepin $diode G VAN
diffpin $sink D VAN
diffpin $sink S VSS
gatepin $sink G VREF
diffpin $bias D PB
diffpin $bias S VSS
gatepin $bias G VREF

channel $tracks -2.2
foreach net $ports { portlabel $net }

select top cell
gds write $cell.gds
quit -noprompt
