# empas_quad layout: Magic Tcl, sourced by `make layout` (magic -dnull -noconsole with the kit's
# magicrc); writes build/layout/empas_quad.gds. Units are microns.
#
# Every device is one instance of the kit's generator (sg13g2::sg13_hv_nmos/pmos), channel length
# along x, its contacts as M2 strips across the width. The core is a stack of rows; in a row each
# contact and each gate is taken by a vertical M2 stub to a horizontal M3 strap of its net, above
# or below the row. Straps of nets that leave the row run right to a vertical M4 line of their net
# (the spine), which carries the ports' labels at the top. Each row has a tap strip under its
# devices, on the row's supply where the supply's stubs cross it.
# The matching (doc/notes/quad.rst): the triode units in two rows of 18 whose second row is the
# first reversed (a common centroid in x and y), a dummy at each end; the followers as 2-finger
# units in ABBA order; the I4 mirror, the removal mirror and the output mirror each one
# shared-diffusion array with its branches' drain contacts interleaved and a dummy finger at
# each end.

set out_dir [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
set netpts [dict create]

drc off
snap internal
units microns

# ---- rules used below (IHP SG13G2 layout rules, as the kit's Magic deck gives them)
set CP    0.38   ;# contact pitch added to L in a generated multi-finger device
set PITCH 0.8    ;# strap pitch: M3 0.3 wide, 0.5 apart (M3.b 0.21; wider for less coupling)
set GAP   1.0    ;# diffusion gap between two instances in a row
set SPG   1.0    ;# spine pitch (M4)

# ---- device cells, one per size (the generator's parameters; w is a finger's width). The gate
# is contacted on one side only, the side of its strap (t or b): half the gate's poly and metal
# over the field. The generator then centres the cell 0.095 um off the channel.
array set cellof {}
proc devcell {type w l nf side} {
    global cellof
    set key "$type/$w/$l/$nf/$side"
    if {![info exists cellof($key)]} {
        set c [expr {$side eq "t" ? "topc 1 botc 0" : "topc 0 botc 1"}]
        set cellof($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            conn_gates 1 viagate 0 guard 0 {*}$c]
    }
    return $cellof($key)
}
proc gateside {gate up} { return [expr {$gate in $up ? "t" : "b"}] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# vertical M2 stub centred on x from y1 to y2, ending 0.15 past each end point
proc stub {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    rect metal2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
}

# ---- rows
# A row: name, kind (n or p), items, the nets whose straps lie above (up) and below (down);
# a "-" in those lists leaves a track empty, to keep a net's strap away from its neighbours. The
# first net of a list has the strap nearest the devices (the shortest stubs): the nodes whose
# capacitance bends the ramp's start (D, PO, S3, VR) come first.
# A row may have a second line of items (items2) above its up straps, which it shares: the
# second line reaches them from above, and its other nets (up2) have straps above it.
# An item: {type w l nf contacts gate [gap]}: contacts lists the nf+1 contacts' nets from the
# left; gap (default 1.0) is the space left of it.
proc ext {it} {
    lassign $it type w l nf
    return [expr {$nf * ($l + $::CP) / 2.0 + 0.15}]
}

set rows {}
proc row {name kind items up down {items2 {}} {up2 {}}} {
    lappend ::rows [list $name $kind $items $up $down $items2 $up2]
}

# triode quad: two lines of 18 units, 1/10 um, sharing one channel of straps between them; the
# upper line is the lower one reversed (a common centroid in x and y) and mirrored (drains on the
# right), so no drain stub of one line meets one of the other. A dummy at each end of each line.
set seqA {8 9 10 11 8 9 10 11 8 9 8 11 10 9 8 11 10 9}
array set qnet {8 X 9 SR 10 S3 11 S4}
set dummy {sg13_hv_nmos 1 10 1 {AVSS AVSS} AVSS}
set qa [list $dummy]
foreach u $seqA { lappend qa [list sg13_hv_nmos 1 10 1 [list $qnet($u) AVSS] VG] }
lappend qa $dummy
set qb [list $dummy]
foreach u [lreverse $seqA] { lappend qb [list sg13_hv_nmos 1 10 1 [list AVSS $qnet($u)] VG] }
lappend qb $dummy
# S3 and S4 are the followers' sources and X the servo node: empty tracks beside their straps
# (their capacitance slows the ramp's start at low current and the servo); S3 carries the ramp
row quad n $qa {S3 - VG - SR - X - S4} {AVSS} $qb {AVSS}

# followers: the wake-up boost of S3 and S4 (switch and sink each) and their keep-alive sinks and
# the replica MR at the left, then M12 (A) and M13 (B) as ten 2-finger units each, ABBA, nearest
# the spine (VR's strap spans only them); HDL's strap the farthest; no NB here (it also biases
# the front end, and HDL's edge at the release must not reach it)
set items {{sg13_hv_nmos 10 4 2 {AVSS BS3 AVSS} NBW} {sg13_hv_nmos 1 0.5 1 {BS3 S3} HDL}
           {sg13_hv_nmos 1 0.5 1 {S4 BS4} HDL} {sg13_hv_nmos 10 4 2 {AVSS BS4 AVSS} NBW}
           {sg13_hv_nmos 1 20 1 {S3 AVSS} NBW} {sg13_hv_nmos 1 20 1 {S4 AVSS} NBW}}
set c {}
for {set i 0} {$i <= 25} {incr i} { lappend c [expr {$i % 2 ? "DR" : "SR"}] }
lappend items [list sg13_hv_nmos 10 2 25 $c VP]
foreach u {A B B A A B B A A B B A A B B A A B B A} {
    if {$u eq "A"} {
        lappend items {sg13_hv_nmos 10 2 2 {S3 D3 S3} VR}
    } else {
        lappend items {sg13_hv_nmos 10 2 2 {S4 D4C S4} VP}
    }
}
row follow n $items {VR VP D3 D4C DR NBW BS3 BS4 HDL} {S3 - AVSS - S4 - SR}

# removal mirror, gate N4: XN4 (2 contacts), XNO (8, fifteen fingers) and the dump sink XNK (one
# finger at the left end), 2/8 um; the last NO contact's right finger and the end finger are the
# two dummies on NO
set c {NKS NKS AVSS}
foreach d {NO NO NO N4 NO NO N4 NO NO NO} { lappend c $d AVSS }
lset c end NO
lappend c NO
row removal n [list [list sg13_hv_nmos 2 8 23 $c N4]] {N4 NO NKS} {AVSS}

# NMOS cascodes, biases, keep-alive sinks and power-down switches; the output hold's inverter (HDL)
row nmisc n {
    {sg13_hv_nmos 2 120 1 {X AVSS} NB}
    {sg13_hv_nmos 10 4 1 {NBW AVSS} NBW}
    {sg13_hv_nmos 1 4 1 {VCN VCM} VCN}
    {sg13_hv_nmos 1 4 1 {VCM AVSS} VCM}
    {sg13_hv_nmos 0.5 0.5 1 {D3 AVSS} ENB}
    {sg13_hv_nmos 0.5 0.5 1 {D4C AVSS} ENB}
    {sg13_hv_nmos 1 0.5 1 {VCN AVSS} ENB}
    {sg13_hv_nmos 1 0.5 1 {NBW AVSS} ENB}
    {sg13_hv_nmos 1 0.5 1 {DR AVSS} ENB}
    {sg13_hv_nmos 1 0.5 1 {N4 AVSS} ENB}
    {sg13_hv_nmos 1 0.5 1 {NT AVSS} ENB}
    {sg13_hv_nmos 0.5 0.5 1 {NO AVSS} ENB}
    {sg13_hv_nmos 0.5 0.5 1 {NKS AVSS} ENB}
    {sg13_hv_nmos 0.5 0.5 1 {DK AVSS} ENB}
    {sg13_hv_nmos 2 1 4 {NT N4 NT N4 NT} NT}
    {sg13_hv_nmos 2 1 1 {DK NKS} NT}
    {sg13_hv_nmos 4 1 1 {D4 D4C} VCN}
    {sg13_hv_nmos 4 1 1 {D D3} VCN}
    {sg13_hv_nmos 2 1 6 {PO NO PO NO PO NO PO} NT}
    {sg13_hv_nmos 1 0.5 1 {HDL AVSS} HDB}
} {D NT N4 NO NKS DK VCM D3 D4 D4C NBW HDB HDL} {PO AVSS ENB VCN NB - X - DR}

# I4 mirror, gate D4: XP4 (P4C), XP4M (P4D, its fifth finger at the left end), XP4N (P4E), 2/8 um
set c {P4D P4D AVDD}
foreach d {P4C P4E P4D P4C P4E P4E P4C P4D P4E P4C} { lappend c $d AVDD }
lappend c AVDD
# the mirror's gate and its three drains are kept a track apart: D4 settles slowly at low current
row i4mirror p [list [list sg13_hv_pmos 2 8 23 $c D4]] {D4 - P4C - P4D - P4E} {AVDD}

# output mirror, gate D: XPD (PDC, two contacts) inside XPO (PO), 1/0.45 um
set c {AVDD AVDD}
for {set i 0} {$i < 29} {incr i} { lappend c [expr {$i == 7 || $i == 21 ? "PDC" : "PO"}] AVDD }
lappend c PO PO
# D's strap above the array, PO's and PDC's below it, the supply's strap between those two
row outmirror p [list [list sg13_hv_pmos 1 0.45 61 $c D]] {D} {PO AVDD PDC}

# PMOS cascodes, bias units and power-down switches; the output's hold (the gate switches of XPOC
# and of its twin XPH, XPH with AVSS at its ends); the dump device XPK in its own well on PO
set c {}
set h {}
for {set i 0} {$i <= 8} {incr i} {
    lappend c [expr {$i % 2 ? "PO" : "ISLOPE"}]
    lappend h [expr {$i % 2 ? "PO" : "AVSS"}]
}
row pmisc p [list \
    {sg13_hv_pmos 2 4 1 {VCN AVDD} PB} \
    {sg13_hv_pmos 2 4 1 {NBW AVDD} PB} \
    {sg13_hv_pmos 1 0.5 1 {D4 AVDD} ENA} \
    {sg13_hv_pmos 0.5 0.5 1 {P4C AVDD} ENA} \
    {sg13_hv_pmos 0.5 0.5 1 {P4D AVDD} ENA} \
    {sg13_hv_pmos 0.5 0.5 1 {P4E AVDD} ENA} \
    {sg13_hv_pmos 2 1 4 {D4 P4C D4 P4C D4} PCAS} \
    {sg13_hv_pmos 2 1 4 {NT P4E NT P4E NT} PCAS} \
    {sg13_hv_pmos 0.5 0.5 1 {PDC AVDD} ENA} \
    {sg13_hv_pmos 1 0.5 1 {D AVDD} ENA} \
    {sg13_hv_pmos 1 1 5 {D P4D D P4D D P4D} PCAS} \
    {sg13_hv_pmos 2 1 2 {D PDC D} PCAS} \
    {sg13_hv_pmos 2 0.5 1 {HDL AVDD} HDB} \
    {sg13_hv_pmos 1 0.5 1 {PH PCAS} HDB} \
    {sg13_hv_pmos 0.5 0.5 1 {PH AVDD} HDL} \
    [list sg13_hv_pmos 2 0.5 8 $h PH] \
    {sg13_hv_pmos 0.5 0.5 1 {PO AVDD} ENA} \
    {sg13_hv_pmos 4 0.5 1 {PCAS PCAS} HDL} \
    {sg13_hv_pmos 1 0.5 1 {PG PCAS} HDL} \
    {sg13_hv_pmos 0.5 0.5 1 {PG PO} HDB} \
    [list sg13_hv_pmos 2 0.5 8 $c PG] \
    {sg13_hv_pmos 2 1 2 {PO DK PO} PCAS 6.0} \
] {D - PDC ISLOPE ENA PCAS PB VCN NBW - D4 - P4C - P4D - P4E - NT DK HDL HDB AVSS} {PO AVDD PG PH}
# the dump device's well is PO: the last item of pmisc
set wellnet(pmisc) [list AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD \
    AVDD AVDD AVDD AVDD AVDD AVDD PO]

# ---- generate the device cells, then draw the top cell
foreach r $rows {
    foreach it [lindex $r 2] { devcell {*}[lrange $it 0 3] [gateside [lindex $it 5] [lindex $r 3]] }
    foreach it [lindex $r 5] { devcell {*}[lrange $it 0 3] [gateside [lindex $it 5] [lindex $r 6]] }
}
load empas_quad -silent
box 0 0 0 0

set PORTS {AVDD AVSS VG X VR VP DR ISLOPE NB PB PCAS ENA ENB S3 HDB}
# spine order: the output's nets nearest the rows
set SPINE {ISLOPE AVSS PO AVDD D PCAS PDC NT N4 NO NKS DK D4 P4C P4D P4E D3 D4C S3 VG S4 SR X
           VR VP DR VCN NBW NB PB ENA ENB HDB HDL}

# pass 1: x of every item, the lines' widths
proc place_x {items} {
    set x 0
    set xs {}
    foreach it $items {
        set g [expr {[llength $it] > 6 ? [lindex $it 6] : $::GAP}]
        set e [ext $it]
        if {$xs ne {}} { set x [expr {$x + $g}] }
        set x [expr {$x + $e}]
        lappend xs $x
        set x [expr {$x + $e}]
    }
    return [list $xs $x]
}
set xmax 0
foreach r $rows {
    set n [lindex $r 0]
    lassign [place_x [lindex $r 2]] rowx($n) roww($n)
    lassign [place_x [lindex $r 5]] rowx2($n) roww2($n)
    set xmax [expr {max($xmax, $roww($n), $roww2($n))}]
}
# lines are aligned on the right, next to the spine
foreach r $rows {
    set n [lindex $r 0]
    foreach a {rowx rowx2} b {roww roww2} {
        set xs {}
        foreach x [set ${a}($n)] { lappend xs [expr {$x + $xmax - [set ${b}($n)]}] }
        set ${a}($n) $xs
    }
}
set XSP [expr {$xmax + 2.0}]
set i 0
foreach n $SPINE { set spx($n) [expr {$XSP + $i * $SPG}]; incr i }

# pass 2: rows from the bottom; each strap's y, stubs, vias, taps and wells
# drawline: one line of items centred on yc, its tap strip at ytap; straps' y in sy, the stubs'
# x gathered in sx (both the caller's arrays). Returns the tap runs {x1 x2 net}.
proc drawline {name items xs yc ytap up supply} {
    upvar sy sy sx sx
    global CP wellnet
    set idx 0
    set taps {}
    foreach it $items x $xs {
        lassign $it type w l nf contacts gate
        set side [gateside $gate $up]
        set yo [expr {$side eq "t" ? $yc + 0.095 : $yc - 0.095}]
        box values $x $yo $x $yo
        getcell [devcell $type $w $l $nf $side] child 0 0
        set tnet $supply
        if {[info exists wellnet($name)]} { set tnet [lindex $wellnet($name) $idx] }
        set e [ext $it]
        lappend taps [list [expr {$x - $e}] [expr {$x + $e}] $tnet]
        # contacts: a stub to the net's strap, and a via onto the tap strip where the well's
        # net crosses it
        for {set i 0} {$i <= $nf} {incr i} {
            set n [lindex $contacts $i]
            set cx [expr {$x + ($i - $nf / 2.0) * ($l + $CP)}]
            if {![info exists sy($n)]} { error "row $name: net $n has no strap" }
            stub $cx $yc $sy($n)
            via via2 $cx $sy($n)
            lappend sx($n) $cx
            if {$n eq $tnet && ($ytap - $yc) * ($sy($n) - $yc) > 0} { via via1 $cx $ytap }
        }
        # gate: one stub from the middle gap, on the gate strip on its strap's side
        if {![info exists sy($gate)]} { error "row $name: gate net $gate has no strap" }
        set gx [expr {$x + (int($nf / 2) + 0.5 - $nf / 2.0) * ($l + $CP)}]
        set gy [expr {$sy($gate) > $yc ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
        via via1 $gx $gy
        rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.105}] [expr {$gx + 0.2}] [expr {$gy + 0.105}]
        stub $gx $gy $sy($gate)
        via via2 $gx $sy($gate)
        lappend sx($gate) $gx
        incr idx
    }
    return $taps
}
# drawtaps: one strip per run of items on the same well net, 0.2 um contact, 0.07 diffusion
# around; the strip starts 1 um left of the run, where a stub takes it to its net's strap. PMOS
# lines get their well from the strip to wellend.
proc drawtaps {taps kind ytap wellend} {
    upvar sy sy sx sx
    set runs {}
    foreach t $taps {
        lassign $t x1 x2 tn
        if {$runs ne {} && [lindex $runs end 2] eq $tn} {
            lset runs end 1 $x2
        } else {
            lappend runs [list $x1 $x2 $tn]
        }
    }
    foreach t $runs {
        lassign $t x1 x2 tn
        set x1 [expr {$x1 - 1.0}]
        via via1 [expr {$x1 + 0.3}] $ytap
        rect metal2 [expr {$x1 + 0.1}] [expr {min($ytap, $sy($tn)) - 0.25}] [expr {$x1 + 0.5}] \
            [expr {max($ytap, $sy($tn)) + 0.25}]
        via via2 [expr {$x1 + 0.3}] $sy($tn)
        lappend sx($tn) [expr {$x1 + 0.3}]
        if {$kind eq "n"} {
            set ct hvpsc; set dt hvpsd
        } else {
            set ct hvnsc; set dt hvnsd
        }
        rect $ct $x1 [expr {$ytap - 0.1}] $x2 [expr {$ytap + 0.1}]
        rect $dt [expr {$x1 - 0.07}] [expr {$ytap - 0.17}] [expr {$x2 + 0.07}] [expr {$ytap + 0.17}]
        rect metal1 [expr {$x1 - 0.05}] [expr {$ytap - 0.15}] [expr {$x2 + 0.05}] [expr {$ytap + 0.15}]
        if {$kind eq "p"} {
            set lo [expr {min($ytap - 0.9, $wellend)}]
            set hi [expr {max($ytap + 0.9, $wellend)}]
            rect nwell [expr {$x1 - 0.8}] $lo [expr {$x2 + 1.2}] $hi
        }
    }
}
# drawstraps NETS: M3 from the net's first stub to its last, or on to its spine line
proc drawstraps {nets} {
    upvar sy sy sx sx
    global spx spy
    foreach n $nets {
        if {![info exists sx($n)]} { continue }
        set x1 [expr {[tcl::mathfunc::min {*}$sx($n)] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$sx($n)] + 0.15}]
        if {[info exists spx($n)]} {
            set x2 [expr {$spx($n) + 0.15}]
            via via3 $spx($n) $sy($n)
            lappend spy($n) $sy($n)
        }
        rect metal3 $x1 [expr {$sy($n) - 0.15}] $x2 [expr {$sy($n) + 0.15}]
        if {![dict exists $::netpts $n]} {
            dict set ::netpts $n [list [expr {($x1 + $x2) / 2}] $sy($n)]
        }
    }
}
proc wmax {items} {
    set m 0
    foreach it $items { set m [expr {max($m, [lindex $it 1])}] }
    return $m
}
set y 0.0
array set spy {}
foreach r $rows {
    lassign $r name kind items up down items2 up2
    set wm [wmax $items]
    set yc [expr {$y + [llength $down] * $PITCH + 0.9 + $wm / 2.0}]
    array unset sy
    array unset sx
    set k 0
    foreach n $up {
        if {$n ne "-"} { set sy($n) [expr {$yc + $wm / 2.0 + 1.0 + $k * $PITCH}] }
        incr k
    }
    set ytop [expr {$yc + $wm / 2.0 + 1.0 + ([llength $up] - 1) * $PITCH + 0.15}]
    set k 0
    foreach n $down {
        if {$n ne "-"} { set sy($n) [expr {$yc - $wm / 2.0 - 1.0 - $k * $PITCH}] }
        incr k
    }
    set supply [expr {$kind eq "n" ? "AVSS" : "AVDD"}]
    set ytap [expr {$yc - $wm / 2.0 - 0.9}]
    set taps [drawline $name $items $rowx($name) $yc $ytap $up $supply]
    drawtaps $taps $kind $ytap [expr {$yc + $wm / 2.0 + 0.8}]
    if {$items2 ne {}} {
        # the first line's own straps below it first; the shared ones wait for the second line
        set own {}
        foreach n [array names sy] { if {$n ni $up} { lappend own $n } }
        drawstraps $own
        foreach n $own { unset sy($n); catch {unset sx($n)} }
        # the second line: its nearest shared strap (the last up) 1 um below its devices
        set wm2 [wmax $items2]
        set yc2 [expr {$ytop - 0.15 + 1.0 + $wm2 / 2.0}]
        set k 0
        foreach n $up2 {
            if {$n ne "-"} { set sy($n) [expr {$yc2 + $wm2 / 2.0 + 1.0 + $k * $PITCH}] }
            incr k
        }
        set ytap2 [expr {$yc2 + $wm2 / 2.0 + 0.9}]
        set taps [drawline $name $items2 $rowx2($name) $yc2 $ytap2 $up2 $supply]
        drawtaps $taps $kind $ytap2 [expr {$yc2 - $wm2 / 2.0 - 0.8}]
        set ytop [expr {$yc2 + $wm2 / 2.0 + 1.0 + ([llength $up2] - 1) * $PITCH + 0.15}]
    }
    drawstraps [array names sy]
    set y [expr {$ytop + 1.6}]
}

# spine lines, ports labelled on their top ends (each line ends at its net's last strap)
foreach n $SPINE {
    if {![info exists spy($n)]} { error "spine net $n has no strap" }
    set y1 [expr {[tcl::mathfunc::min {*}$spy($n)] - 0.15}]
    set y2 [expr {max([tcl::mathfunc::max {*}$spy($n)] + 0.15, $y1 + 0.6)}]
    set spt($n) $y2
    rect metal4 [expr {$spx($n) - 0.15}] $y1 [expr {$spx($n) + 0.15}] $y2
}
set pi 1
foreach n $PORTS {
    set y2 $spt($n)
    box values [expr {$spx($n) - 0.15}] [expr {$y2 - 0.3}] [expr {$spx($n) + 0.15}] $y2
    label $n c metal4
    port make $pi
    incr pi
}

select top cell
puts "empas_quad: [box values]"
gds write $out_dir/empas_quad.gds

# a point on each inner net's first M3 strap, for the simulated netlist's net names
# (layout/extract_sim.tcl labels them there before it extracts; the GDS has no such labels)
set f [open $out_dir/empas_quad.nets w]
puts $f "# net x y (um): a point on the net's first M3 strap; written by layout/empas_quad.tcl"
dict for {n xy} $netpts {
    if {$n ni $PORTS} {
        puts $f "$n [format %.3f [lindex $xy 0]] [format %.3f [lindex $xy 1]]"
    }
}
close $f
quit -noprompt
