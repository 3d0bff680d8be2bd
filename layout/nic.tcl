set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
cd $root/build/layout
load nic
snap internal

# HELPERS
proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

proc device {type args} {
    set key [list $type {*}$args]
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return $::made($key)
}

# A MOS drawn with gate contacts on one side only is shifted away from them
# by this much, so every unit is placed back to centre its diffusion on the row.
set offset 0.095

# One row of MOS units, each {nf drain source gate side}, left to right from x.
# Returns the strip centres of every net and the gate pads of every gate net and side.
proc row {model w l y x gap units} {
    set pitch [expr {$l + 0.38}]
    set nets [dict create]
    foreach unit $units {
        lassign $unit nf drain source gate side
        set top [expr {$side eq "top"}]
        set cell [device $model w $w l $l nf $nf topc $top botc [expr {!$top}] \
            guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
        set width [expr {$nf * $pitch + 0.3}]
        set centre [expr {$x + $width / 2.0}]
        place $cell $centre [expr {$y + ($top ? $::offset : -$::offset)}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            dict lappend nets $net [expr {$centre + ($k - $nf / 2.0) * $pitch}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            dict lappend nets $gate/$side [expr {$centre + ($k + 0.5 - $nf / 2.0) * $pitch}]
        }
        set x [expr {$x + $width + $gap}]
    }
    set ::rowend $x
    return $nets
}

proc lowest {values} {tcl::mathfunc::min {*}$values}
proc highest {values} {tcl::mathfunc::max {*}$values}

# M2 track over the strips of one net, with a via on each strip
proc track {nets net y1 y2 {from {}} {to {}}} {
    set strips [dict get $nets $net]
    set x1 [expr {[lowest $strips] - 0.15}]
    set x2 [expr {[highest $strips] + 0.15}]
    if {$from ne ""} {set x1 [expr {min($x1, $from)}]}
    if {$to ne ""} {set x2 [expr {max($x2, $to)}]}
    rect metal2 $x1 $y1 $x2 $y2
    foreach x $strips {
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
    }
}

# M1 strip over the gate contacts of one gate net
proc gates {nets key y1 y2 {from {}} {to {}}} {
    set fingers [dict get $nets $key]
    set x1 [expr {[lowest $fingers] - 0.2}]
    set x2 [expr {[highest $fingers] + 0.2}]
    if {$from ne ""} {set x1 [expr {min($x1, $from)}]}
    if {$to ne ""} {set x2 [expr {max($x2, $to)}]}
    rect metal1 $x1 $y1 $x2 $y2
}

# Dummy: gate contacts joined to its own strips
proc dummy {x1 x2 y1 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# M3 trunk onto an M2 track
proc drop {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
}

# M3 trunk onto an M1 strip 0.3 um high
proc drop1 {x y1} {
    set y2 [expr {$y1 + 0.3}]
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect via1 [expr {$x - 0.25}] [expr {$y1 + 0.05}] [expr {$x - 0.05}] [expr {$y2 - 0.05}]
    rect via2 [expr {$x + 0.05}] [expr {$y1 + 0.05}] [expr {$x + 0.25}] [expr {$y2 - 0.05}]
}

# M3 onto an M4 jumper
proc up {x y} {
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc jumper {x1 x2 y} {
    rect metal4 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Substrate and well ties, 0.3 um high on Metal1
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {lassign {psc psd} contact diffusion} else {lassign {nsc nsd} contact diffusion}
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.17}] [expr {$x2 + 0.07}] [expr {$y + 0.17}]
    rect $contact $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

# Stack from an M4 jumper up to a Metal5 plate or a TopMetal1 tab
proc stack {x y top} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$top} {
        rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# SINKS M3 M4
set y 0
set A {2 fold1 vss vbn top}
set B {2 fold2 vss vbn top}
set D {2 vss vss vss top}
set sinks [row sg13_lv_nmos 6 1 $y 2 0.44 [list $D $A $B $B $A $A $B $B $A $A $B $B $A $A $B $B $A $A $B $D]]
track $sinks vss -2.8 -1.2
track $sinks fold2 -0.8 0.8 35.0 36.5
track $sinks fold1 1.2 2.8 34.5 35.5
gates $sinks vbn/top 3.115 3.415 {} 60.5
foreach x [list 3.53 [expr {2 + 19 * 3.5 + 1.53}]] {
    dummy [expr {$x - 1.51}] [expr {$x + 1.51}] 2.7 3.415
}
tie p 1.5 72 4.1
tie p 1.5 72 -3.8

# X AND Z PULL-DOWNS
set y 11
set X {4 x vss comp top}
set Z {4 in vss comp top}
set D {2 vss vss vss top}
set pulldowns [row sg13_lv_nmos 5 0.13 $y 2 0.46 [list $D $X $Z $Z $X $X $Z $Z $X $X $Z $Z $X $X $Z $Z $X $D]]
track $pulldowns vss [expr {$y - 2.3}] [expr {$y - 0.95}] 4.5 30.5
track $pulldowns in [expr {$y - 0.6}] [expr {$y + 0.6}]
track $pulldowns x [expr {$y + 0.95}] [expr {$y + 2.3}]
gates $pulldowns comp/top [expr {$y + 2.615}] [expr {$y + 2.915}]
foreach x [list 2.66 [expr {$::rowend - 0.46 - 0.66}]] {
    dummy [expr {$x - 0.64}] [expr {$x + 0.64}] [expr {$y + 2.2}] [expr {$y + 2.915}]
}
tie p 1.5 50.5 [expr {$y + 3.6}]
tie p 1.5 50.5 [expr {$y - 3.3}]

# CASCODES M5 M6, CLAMP MR
set y 21.5
set A {2 mirror fold1 vbcn top}
set B {2 comp fold2 vbcn top}
set cascodes [row sg13_lv_nmos 5 0.13 $y 26 0.46 [list $A $B $B $A]]
track $cascodes mirror [expr {$y + 1.4}] [expr {$y + 2.3}] 27.4
track $cascodes comp [expr {$y + 0.25}] [expr {$y + 1.1}] 26.2
track $cascodes fold1 [expr {$y - 1.1}] [expr {$y - 0.25}] {} 35.4
track $cascodes fold2 [expr {$y - 2.3}] [expr {$y - 1.4}] {} 38.1
gates $cascodes vbcn/top [expr {$y + 2.615}] [expr {$y + 2.915}] 18.1

set xr 37.5
place [device sg13_lv_nmos w 1 l 0.5 nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0] $xr [expr {$y + $offset}]
rect metal1 [expr {$xr - 0.57}] [expr {$y - 1.1}] [expr {$xr - 0.31}] [expr {$y - 0.43}]
rect via1 [expr {$xr - 0.54}] [expr {$y - 1.04}] [expr {$xr - 0.34}] [expr {$y - 0.31}]
rect metal2 [expr {$xr - 0.6}] [expr {$y - 1.1}] 39.6 [expr {$y - 0.25}]
rect metal1 [expr {$xr + 0.31}] [expr {$y - 2.3}] [expr {$xr + 0.57}] [expr {$y - 0.43}]
rect via1 [expr {$xr + 0.34}] [expr {$y - 2.24}] [expr {$xr + 0.54}] [expr {$y - 1.46}]
rect metal1 [expr {$xr - 0.35}] [expr {$y + 0.64}] [expr {$xr + 0.35}] [expr {$y + 3.2}]
tie p 17.5 40 [expr {$y + 3.6}]
tie p 17.5 40 [expr {$y - 3.3}]

# TAIL MT
set y 32
set MT {14 tail vdd vbt top}
set tail [row sg13_lv_pmos 4 0.5 $y 3.78 0.6 [list $MT]]
track $tail vdd [expr {$y - 1.8}] [expr {$y - 0.75}] {} 21.6
track $tail tail [expr {$y + 0.75}] [expr {$y + 1.8}]
gates $tail vbt/top [expr {$y + 2.115}] [expr {$y + 2.415}]

# MIRROR M7 M8
set A {2 mirror vdd mirror top}
set B {2 comp vdd mirror top}
set mirror [row sg13_lv_pmos 2 0.3 $y 21 0.44 [list $A $B $B $A]]
track $mirror vdd [expr {$y - 0.88}] [expr {$y - 0.52}] 21.3
track $mirror comp [expr {$y - 0.18}] [expr {$y + 0.18}] {} 26.9
track $mirror mirror [expr {$y + 0.52}] [expr {$y + 0.88}] {} 28.1
gates $mirror mirror/top [expr {$y + 1.115}] [expr {$y + 1.415}] {} 28.1

# INPUT PAIR M1 M2
set A {2 fold1 tail xs top}
set B {2 fold2 tail in bottom}
set D {2 tail tail tail top}
set pair [row sg13_lv_pmos 5 0.13 $y 34 0.46 [list $D $A $B $B $A $A $B $B $A $D]]
track $pair fold1 [expr {$y + 1.0}] [expr {$y + 2.3}] 34.6
track $pair tail [expr {$y - 0.55}] [expr {$y + 0.55}]
track $pair fold2 [expr {$y - 2.3}] [expr {$y - 1.0}] 35.6
gates $pair xs/top [expr {$y + 2.615}] [expr {$y + 2.915}]
gates $pair in/bottom [expr {$y - 2.915}] [expr {$y - 2.615}] {} 44.9
foreach x [list 34.66 [expr {$::rowend - 0.46 - 0.66}]] {
    dummy [expr {$x - 0.64}] [expr {$x + 0.64}] [expr {$y + 2.2}] [expr {$y + 2.915}]
}
tie n 34.5 51 [expr {$y + 3.6}]
rect nwell 33.0 28.6 52.3 36.1

# X AND Z SOURCES
set y 43
set X {6 x vdd vbx top}
set Z {6 in vdd vbx top}
set D {2 vdd vdd vdd top}
set sources [row sg13_lv_pmos 4 0.5 $y 2 0.42 [list $D $X $Z $X $Z $X $Z $X $Z $X $Z $D]]
track $sources vdd [expr {$y - 1.8}] [expr {$y - 0.75}]
track $sources in [expr {$y - 0.45}] [expr {$y + 0.45}]
track $sources x [expr {$y + 0.75}] [expr {$y + 1.8}]
gates $sources vbx/top [expr {$y + 2.115}] [expr {$y + 2.415}]
foreach x [list 3.03 [expr {$::rowend - 0.42 - 1.03}]] {
    dummy [expr {$x - 1.01}] [expr {$x + 1.01}] [expr {$y + 1.7}] [expr {$y + 2.415}]
}
tie n 1.5 67 [expr {$y + 3.1}]
tie n 1.5 29 39.0
rect nwell 1.0 38.0 67.5 47.0
rect nwell 1.0 29.4 29.6 38.0

# NULLING RESISTOR
set xz 57.0
set yz -7.5
place [device rsil w 0.62 l 60 bar 0 guard 0] $xz $yz 90
foreach x [list [expr {$xz - 30.2}] [expr {$xz + 30.2}]] {
    rect metal2 [expr {$x - 0.3}] [expr {$yz - 0.43}] [expr {$x + 0.3}] [expr {$yz + 0.43}]
    rect via2 [expr {$x - 0.1}] [expr {$yz - 0.2}] [expr {$x + 0.1}] [expr {$yz + 0.2}]
}

# CAPACITORS
proc cap {side x y} {
    set cell [device cap_cmim w $side l $side]
    place $cell $x $y
}
cap 30 96 0
cap 25 93 33
cap 19 127.5 0
cap 30 132 33
rect metal5 80.4 15.6 107.6 21.0

# TRUNKS AND DROPS
# vss
trunk 5 -4.0 14.9
trunk 30 -12.8 25.4
foreach x {5 30} {
    drop1 $x -3.95
    drop $x -2.8 -1.2
    drop1 $x 3.95
    drop1 $x 7.55
    drop $x 8.7 10.05
    drop1 $x 14.45
}
drop1 30 18.05
drop1 30 24.95

# fold1, fold2
trunk 35 -0.1 34.4
drop 35 1.2 2.8
drop 35 20.4 21.25
drop 35 33.0 34.3
trunk 36 -1.0 31.2
drop 36 -0.8 0.8
drop 36 19.2 20.1
drop 36 29.7 31.0

# comp
trunk 26.6 -8.0 32.3
drop 26.6 21.75 22.6
drop 26.6 31.82 32.18
drop1 26.6 13.615
# mirror
trunk 27.8 22.8 33.5
drop 27.8 22.9 23.8
drop 27.8 32.52 32.88
drop1 27.8 33.115
# vbcn
trunk 18.5 23.9 48.5
drop1 18.5 24.115
# tail
trunk 15 32.6 37
drop 15 32.75 33.8
up 15 36.5
jumper 14.6 46.4 36.5
up 46 36.5
trunk 46 31.4 37
drop 46 31.45 32.55
drop1 46 35.45
# x
trunk 37.5 4.6 44.9
drop 37.5 11.95 13.3
drop1 37.5 24.4
drop 37.5 43.75 44.8
# vdd
trunk 10 30.1 49
drop 10 30.2 31.25
drop1 10 38.85
drop 10 41.2 42.25
drop1 10 45.95
trunk 39.3 20.3 47
drop 39.3 20.4 21.25
drop 39.3 41.2 42.25
drop1 39.3 45.95
# vbt to the tail, vbx to the X and Z sources
trunk 12 34.0 48.5
drop1 12 34.115
trunk 15.5 44.9 50.6
drop1 15.5 45.115
# in
trunk 44.5 10.3 49
drop 44.5 10.4 11.6
drop1 44.5 29.085
drop 44.5 42.55 43.45
# xs
trunk 43 34.5 49
drop1 43 34.615
# vbn
trunk 60.5 3.0 8.5
drop1 60.5 3.115

# CAPACITOR JUMPERS
# vss to CN and CL
up 30 -12
jumper 29.6 79.8 -12
rect metal5 78 -12.8 80.6 -11.2
stack 79 -12 0
# vbn to CN
up 60.5 8
jumper 60.1 79.8 8
stack 79 8 1
rect metal6 78 7 83 9
# x to CL and CC
up 37.5 43.5
jumper 37.1 78.5 43.5
stack 78.5 43.5 1
rect metal6 77.5 42.5 83 44.5
up 37.5 5
jumper 37.1 116.5 5
stack 116.5 5 0
rect metal5 115.7 4 117.6 6
# nulling to CC
up 87.2 -7.5
jumper 86.8 114.5 -7.5
stack 114.5 -7.5 1
rect metal6 113.5 -8.0 119.5 -6.0
rect metal3 86.9 -7.9 87.5 -7.1
# comp to the resistor
rect metal3 26.3 -7.9 26.9 -7.1
# vdd to CP
up 39.3 46.5
jumper 38.9 114.8 46.5
stack 114.8 46.5 0
rect metal5 114 45.7 116.6 47.3
# vbx to CP
up 15.5 50.2
jumper 15.1 119 50.2
stack 119 50.2 1
rect metal6 118 46 120 51.2

# PORTS
foreach {name x y layer} {
    in 44.5 48.5 metal3  x 37.5 40 metal3  xs 43 48.5 metal3  vbn 60.5 8.2 metal3
    vbt 12 48 metal3  vbx 15.5 48 metal3  vbcn 18.5 48 metal3  vdd 10 48.5 metal3  vss 5 -3.5 metal3
} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# OUTPUT
select top cell
drc check
drc catchup
foreach {reason boxes} [drc listall why] {
    puts "magic drc: [llength $boxes] x $reason, first at [lindex $boxes 0]"
}
gds write nic
quit -noprompt
