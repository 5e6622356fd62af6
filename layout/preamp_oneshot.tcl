# One-shot of the preamplifier. The transistors stand in one row, pMOS first,
# with their gate contacts on top over a channel of one Metal3 track per net.
# The timing resistor and capacitor lie below the channel, right of the row.

set cell preamp_oneshot
set tracks {VIN AZ AZ1 AZ2 AZDB PB EMID RSTB Q QB MID1 MID2 RB SWB SW SWAB SWA RTOP D VSS}
set ports {VIN VSS AZ RSTB SW SWB SWA SWAB}

# transistors: instance, width, length, drain, gate, source
set pmos {
    xd1p 0.3 2 AZ1 AZ VIN    xd2p 0.3 2 AZ2 AZ1 VIN    xd3p 0.3 2 AZDB AZ2 VIN
    xedgepa 0.6 0.13 PB AZ VIN    xedgepb 0.6 0.13 PB AZDB VIN
    xsetpa 0.6 0.13 Q RSTB VIN    xsetpb 0.6 0.13 Q PB VIN    xsetpc 0.6 0.13 Q QB VIN
    xrstpa 0.6 0.13 QB RB VIN    xrstpb 0.6 0.13 QB Q VIN
    xb1p 2 0.13 SWB Q VIN    xb2p 2 0.13 SW SWB VIN
    xb3p 0.6 0.13 SWAB SW VIN    xb4p 0.6 0.13 SWA SWAB VIN
    xpt 0.3 0.13 RTOP SWB VIN    xrdp 0.6 0.13 RB D VIN
}
set nmos {
    xd1n 0.3 4 AZ1 AZ VSS    xd2n 0.3 4 AZ2 AZ1 VSS    xd3n 0.3 4 AZDB AZ2 VSS
    xedgena 0.6 0.13 PB AZ EMID    xedgenb 0.6 0.13 EMID AZDB VSS
    xsetna 0.9 0.13 Q RSTB MID1    xsetnb 0.9 0.13 MID1 PB MID2    xsetnc 0.9 0.13 MID2 QB VSS
    xrstna 0.6 0.13 QB RB RMID    xrstnb 0.6 0.13 RMID Q VSS
    xb1n 1 0.13 SWB Q VSS    xb2n 1 0.13 SW SWB VSS
    xb3n 0.3 0.13 SWAB SW VSS    xb4n 0.3 0.13 SWA SWAB VSS
    xnd 0.3 0.13 D SWB VSS    xrdn 0.3 0.13 RB D VSS
}
lappend tracks RMID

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

# transistor row
set x 1.5
foreach {type list} [list sg13_lv_pmos $pmos sg13_lv_nmos $nmos] {
    if {$type eq "sg13_lv_nmos"} {
        set xwell [expr {$x - 0.4}]
        rect nwell -0.31 -0.6 $xwell 5.0
        tap ntap 0 3.6 VIN [expr {$xwell - 0.6}]
        tap ptap [expr {$x + 0.2}] 0 VSS
        set x [expr {$x + 1.8}]
    }
    foreach {inst w l drain gate source} $list {
        set short [expr {$l < 0.2}]
        set extra [expr {$short ? {viagate 0} : {}}]
        set terms [device $type $inst $x 0 w $w l $l topc 1 botc 0 {*}$extra]
        diffpin $terms D $drain
        diffpin $terms S $source
        gatepin $terms G $gate [expr {$short ? 0.75 : 0}]
        set x [expr {[lindex $::lastbox 2] + ($short ? 1.0 : 0.5)}]
    }
}
tap ntap 0 0 VIN
tap ptap [expr {$x + 0.2}] 0 VSS
set xend [expr {$x + 2.0}]

# Timing resistor, eight vertical segments joined alternately at the bottom
# and the top, so both ends come out at the top.
set ytop -15.0
set xr $xend
for {set k 1} {$k <= 8} {incr k} {
    set r($k) [device rppd xr$k [expr {$xr + 2.0*($k - 1)}] [expr {$ytop - 22.0}] w 0.5 l 20 guard 0 bar 0]
}
for {set k 1} {$k < 8} {incr k} {
    set end [expr {$k % 2 ? "R2" : "R1"}]
    lassign [dict get $r($k) $end] xa ya
    lassign [dict get $r([expr {$k + 1}]) $end] xb yb
    rect metal1 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xb + 0.2}] [expr {$ya + 0.2}]
}
for {set k 1} {$k <= 8} {incr k} {
    foreach end {R1 R2} {
        lassign [dict get $r($k) $end] xa ya
        rect metal2 [expr {$xa - 0.1}] [expr {$ya - 0.4}] [expr {$xa + 0.1}] [expr {$ya + 0.4}]
    }
}
lassign [dict get $r(1) R1] xa ya
pin RTOP $xa $ya
lassign [dict get $r(8) R1] xa ya
pin D $xa $ya

# timing capacitor, D on the top plate
set xc [expr {$xr + 18.0}]
set cap [device cap_cmim xc $xc [expr {$ytop - 30.0}] w 26 l 26]
rect metal6 [expr {$xc + 11.0}] [expr {$ytop - 4.0}] [expr {$xc + 13.0}] [expr {$ytop + 0.64}]
rect metal6 [expr {$xc + 11.0}] [expr {$ytop - 1.0}] [expr {$xc + 14.64}] [expr {$ytop + 0.64}]
stack [expr {$xc + 13.82}] [expr {$ytop - 0.18}] 6 D
rect metal5 [expr {$xc + 27.0}] [expr {$ytop - 20.0}] [expr {$xc + 29.0}] [expr {$ytop - 3.0}]
rect metal5 [expr {$xc + 26.0}] [expr {$ytop - 20.0}] [expr {$xc + 29.0}] [expr {$ytop - 16.0}]
stack [expr {$xc + 28.0}] [expr {$ytop - 3.5}] 5 VSS

channel $tracks -2.2
foreach net $ports { portlabel $net }

select top cell
gds write $cell.gds

# Magic writes no EXTBlock over rppd, so it is added from the resistor
# layer, grown by 0.3 um.
set script [open extblock.py w]
puts $script {
import klayout.db as db
layout = db.Layout()
layout.read("preamp_oneshot.gds")
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
top.shapes(layout.layer(111, 0)).insert(body.sized(300 if layout.dbu < 0.005 else 0.3 / layout.dbu).merged())
layout.write("preamp_oneshot.gds")
}
close $script
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python extblock.py
file delete extblock.py
quit -noprompt
