# ------------------------------------------------------------------------------
# sb_core.tcl  Magic layout of the slope-buffer core
# ------------------------------------------------------------------------------
#
# Run from build/layout/sb_core. Coordinates are in um, with x = 0 on the axis of
# symmetry between the N1A and N1B halves. Every transistor is a single-finger
# unit from the kit generator, so matched devices are built from unit counts.

drc off
load sb_core -silent

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set leeBase  -10.835
set leePitch  4.0
set leeTop   [expr {$leeBase + 4 * $leePitch}]
set mirror  -16.5
set quadC   -33.5
set quadTop [expr {$quadC + 3.5}]
set quadBot [expr {$quadC - 3.5}]
set sink    -48.7
set pair    -59.6

set xN1A   -14.5
set xN1B    14.5
set xFA    -22.1
set xFB     22.1
set xT2     13.0
set xXM    -29.5
set xX      29.5
set xINP    -1.2
set xINN     1.2
set xTAIL    0.0

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------

rect nwell -77.75 -23.05 77.75 [expr {$leeTop + 0.75}]
rect nwell -29.7 -43.5 29.7 -22.5
rect pwell -27.7 -41.5 -16.5 -25.5
rect pwell -12.5 -41.5  12.5 -25.5
rect pwell  16.5 -41.5  27.7 -25.5
rect dnwell -29.2 -43.0 29.2 -24.0

# ------------------------------------------------------------------------------
# Lee load: common-centroid array of four rows A B B A
# ------------------------------------------------------------------------------

# Each A row holds 10 M3 and 9 M5 units on gate N1A, each B row M4 and M6 on
# gate N1B, as D 3 5 3 ... 5 3 D. The diode units take their gate strap on the
# top bars, the cross units on the bottom. Every row puts its diode drains on
# the upper track and its cross drains on the middle one, so N1A and N1B each
# hold both track positions in two rows and their wiring stays alike.

set leeRows {
    leeA1  N1A  N1B
    leeB1  N1B  N1A
    leeB2  N1B  N1A
    leeA2  N1A  N1B
}

set index 0
foreach {name own other} $leeRows {
    set y [expr {$leeTop - ($index + 0.5) * $leePitch}]
    set drains {-}
    set gates {-}
    for {set i 1} {$i <= 19} {incr i} {
        lappend drains [expr {$i % 2 ? $own : $other}]
        lappend gates [expr {$i % 2 ? $own : "cross"}]
    }
    lappend drains -
    lappend gates -
    row $name pfet 1.6 6 $y 7.2 [members VDD VDD $drains $gates] \
        [list $own 0.5 $other 0.0 VDD -0.5] $own cross
    incr index
}

# ------------------------------------------------------------------------------
# Second-stage mirror: M13 (XM) and M14 (X) as D A B B A A B B A D
# ------------------------------------------------------------------------------

set units [members VDD VDD {- XM X X XM XM X X XM -} {- XM XM XM XM XM XM XM XM -}]
row mirror pfet 3.0 1.2 $mirror 2.9 $units \
    {XM 1.0 X 0.0 VDD -1.0} XM

# ------------------------------------------------------------------------------
# Input pair cross-quad in the TAIL p-well: M1 (INP, N1A) and M2 (INN, N1B)
# ------------------------------------------------------------------------------

set quadTracks {N1A 1.0 N1B 0.0 TAIL -1.0}
row quadTop nfet 5 4 $quadTop 5.3 [members TAIL TAIL {- N1A N1B -} {- INP INN -}] $quadTracks INP INN
row quadBot nfet 5 4 $quadBot 5.3 [members TAIL TAIL {- N1B N1A -} {- INN INP -}] $quadTracks INP INN

# ------------------------------------------------------------------------------
# Followers M7 and M8 as D M M M M D, each in its own p-well, as mirror images
# ------------------------------------------------------------------------------

# Drains go out to the deep n-well ring at VDD, sources to the p-well ring. The
# dummies are tied to the source, which is also their body, so they stay off
# and LVS drops them. The pitch is 1.5 so that six units fit inside the ring.
foreach {name x net gate xGate outer} [list M7 $xFA FA N1A $xN1A -1 M8 $xFB FB N1B $xN1B 1] {
    set units [members $net $net {- VDD VDD VDD VDD -} [list - {*}[lrepeat 4 $gate] -]]
    row $name nfet 4 0.5 $quadC 1.5 $units [list VDD 0.6 $net -0.6] $gate "" $x
    set ring [expr {$outer * 28.7}]
    set body [expr {$x - $outer * 5.05}]
    m2h $track($name,VDD) $x $ring
    via1 $ring $track($name,VDD)
    m2h $track($name,$net) $x $body
    via1 $body $track($name,$net)
    m2h $track($name,gate_top) $x $xGate
}

# ------------------------------------------------------------------------------
# Current sources on NB: D M15 M15 M9 M9 M16 M16 M10 M10 M15 M15 D
# ------------------------------------------------------------------------------

set units [members VSS VSS {- T2 T2 FA FA TAIL TAIL FB FB T2 T2 -} [lrepeat 12 NB]]
row sink nfet 5 4 $sink 5.3 $units \
    {FA 1.2 FB 1.2 TAIL 0.4 T2 -0.4 VSS -1.2} NB

# ------------------------------------------------------------------------------
# Second-stage pair: M11 (FB, XM) and M12 (FA, X) as D A B B A D
# ------------------------------------------------------------------------------

set units [members T2 VSS {- XM X X XM -} {- FB FA FA FB -}]
row pair nfet 10 2 $pair 3.3 $units \
    {XM 1.2 X 0.4 T2 -0.4 VSS -1.2} FA FB

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# n-well of the PMOS rows, and the deep n-well ring
for {set index 0} {$index <= 4} {incr index} {
    htap n [expr {$leeTop - $index * $leePitch}] -77.0 77.0
}
htap n -22.3 -77.0 77.0
vtap n -77.0 -22.55 [expr {$leeTop + 0.25}]
vtap n  77.0 -22.55 [expr {$leeTop + 0.25}]
htap n -42.5 -28.95 28.95
vtap n -28.7 -42.75 -22.05
vtap n  28.7 -42.75 -22.05

# isolated p-wells: TAIL, FA, FB
tapring p -11.95 -40.95 11.95 -26.05
tapring p -27.15 -40.95 -17.05 -26.05
tapring p  17.05 -40.95 27.15 -26.05

# substrate around the NMOS rows
htap p -44.5 -32.8 32.8
htap p -52.9 -32.8 32.8
htap p -66.3 -32.8 32.8
vtap p -32.8 -66.55 -44.25
vtap p  32.8 -66.55 -44.25

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

foreach name {leeA1 leeB1 leeB2 leeA2 mirror} {
    m2h $track($name,VDD) -77.0 77.0
    via1 -77.0 $track($name,VDD)
    via1  77.0 $track($name,VDD)
}
foreach name {sink pair} {
    m2h $track($name,VSS) -32.8 32.8
    via1 -32.8 $track($name,VSS)
    via1  32.8 $track($name,VSS)
}
foreach name {quadTop quadBot} {
    m2h $track($name,TAIL) -11.95 11.95
    via1 -11.95 $track($name,TAIL)
    via1  11.95 $track($name,TAIL)
}

# ------------------------------------------------------------------------------
# Signal wiring, metal 3 verticals
# ------------------------------------------------------------------------------

# Lee gate straps: diodes on the top bars, cross devices on the bottom
set diodeGates {leeA1 N1A  leeB1 N1B  leeB2 N1B  leeA2 N1A}
set crossGates {leeA1 N1A  leeB1 N1B  leeB2 N1B  leeA2 N1A}
foreach {name net} $diodeGates { lappend straps($net) $track($name,gate_top) }
foreach {name net} $crossGates { lappend straps($net) $track($name,gate_bottom) }

# N1A and N1B: Lee rows, pair drains, follower gates
foreach {x net follower} [list $xN1A N1A M7 $xN1B N1B M8] {
    set points [list {*}$straps($net) $track(leeA1,$net) $track(leeB1,$net) \
                    $track(leeB2,$net) $track(leeA2,$net) \
                    $track(quadTop,$net) $track(quadBot,$net) $track($follower,gate_top)]
    foreach y $points { via2 $x $y }
    m2h $track(quadTop,$net) $x [expr {$net eq "N1A" ? -0.5 : 0.5}]
    m2h $track(quadBot,$net) $x [expr {$net eq "N1A" ? 0.5 : -0.5}]
    set ys [lsort -real $points]
    m3v $x [lindex $ys 0] [lindex $ys end]
}

# input gates
m3v $xINP $track(quadBot,gate_top) $track(quadTop,gate_top)
m3v $xINN $track(quadBot,gate_bottom) $track(quadTop,gate_bottom)
foreach name {quadTop quadBot} {
    via2 $xINP $track($name,gate_top)
    via2 $xINN $track($name,gate_bottom)
    m2h $track($name,gate_top) -2.65 2.65
    m2h $track($name,gate_bottom) -2.65 2.65
}

# TAIL from the pair sources down to M16
m3v $xTAIL $track(quadTop,TAIL) $track(sink,TAIL)
foreach name {quadTop quadBot sink} { via2 $xTAIL $track($name,TAIL) }

# follower outputs to the sinks and the second-stage gates
# FA takes the upper gate track of the pair and FB the lower one. Both
# verticals run down to the lower track and both straps reach the far outer
# unit, so the two routes are mirror images and carry the same capacitance.
foreach {x net gate follower reach} [list $xFA FA gate_top M7 4.95 $xFB FB gate_bottom M8 -4.95] {
    m3v $x $track($follower,$net) $track(pair,gate_bottom)
    via2 $x $track($follower,$net)
    via2 $x $track(sink,$net)
    via2 $x $track(pair,$gate)
    m2h $track(sink,$net) $x [expr {$x < 0 ? -6.0 : 6.0}]
    m2h $track(pair,$gate) $x $reach
}

# T2 between M15 and the second-stage pair
foreach x [list [expr {-$xT2}] $xT2] {
    m3v $x $track(sink,T2) $track(pair,T2)
    via2 $x $track(sink,T2)
    via2 $x $track(pair,T2)
    m2h $track(pair,T2) $x 0.0
}

# XM and X between the NMOS pair and the PMOS mirror
foreach {x net} [list $xXM XM $xX X] {
    set points [list $track(mirror,$net) $track(pair,$net)]
    if {$net eq "XM"} { lappend points $track(mirror,gate_top) }
    foreach y $points {
        via2 $x $y
        m2h $y $x 0.0
    }
    m3v $x [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}

# ------------------------------------------------------------------------------
# Labels: ports in subcircuit order, then nets that benches probe
# ------------------------------------------------------------------------------

pin VDD  metal1 0.0 $leeTop 1
pin VSS  metal1 0.0 -66.3 2
pin INP  metal3 $xINP $quadC 3
pin INN  metal3 $xINN [expr {$quadC - 4.0}] 4
pin NB   metal2 0.0 $track(sink,gate_top) 5
pin N1A  metal3 $xN1A -20.0 6
pin X    metal3 $xX -40.0 7
pin N1B  metal3 $xN1B -20.0
pin FA   metal3 $xFA -50.0
pin FB   metal3 $xFB -50.0
pin TAIL metal3 $xTAIL -44.0
pin T2   metal3 $xT2 -55.0
pin XM   metal3 $xXM -40.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

writeall force
gds write sb_core.gds
quit -noprompt
