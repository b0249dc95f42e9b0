# End-to-end tests of meas/post_supply.tcl on synthetic supply.dat files.

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wrdata.tcl]

proc near {a b rel} {
    expr {abs($a - $b) <= $rel * max(abs($b), 1.0 * ($b == 0))}
}

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empas-meas-[pid]-supply]
file mkdir $tmp
set case 0

# newcase: a fresh folder under the scratch folder, as the deck's run folder.
proc newcase {} {
    set dir [file join $::tmp case[incr ::case]]
    file mkdir $dir
    return $dir
}

# figures SCRIPT DIR: runs the post script on DIR; the dict of its figures, or an error with
# its output if it failed.
proc figures {script dir} {
    set ::env(SIGNOFF_DIR) $dir
    if {[catch {exec [info nameofexecutable] [file join $::root meas $script] 2>@1} out]} {
        error "$script failed: $out"
    }
    set figs {}
    foreach line [split $out \n] {
        if {[string first " = " $line] >= 0} {
            if {![regexp {^(\w+) = (\S+)$} $line - name value] || [dict exists $figs $name]} {
                error "bad figure line: $line"
            }
            dict set figs $name $value
        }
    }
    return $figs
}

# output SCRIPT DIR: everything the post script printed on success.
proc output {script dir} {
    set ::env(SIGNOFF_DIR) $dir
    exec [info nameofexecutable] [file join $::root meas $script]
}

# failure SCRIPT DIR: the message of a post script that must fail: non-zero exit and no
# figure printed, else a line that says what went wrong.
proc failure {script dir} {
    set ::env(SIGNOFF_DIR) $dir
    set rc [catch {exec [info nameofexecutable] [file join $::root meas $script]} out opts]
    if {!$rc || [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        return "NOT FAILED: $out"
    }
    if {[regexp -line {^\w+ = } $out]} {
        return "FIGURE PRINTED: $out"
    }
    return $out
}

# supply_file PATH TEN TEND ?COLUMNS?: 0 to TEND every 5 ns; the clock (0 to 1.2 V, 2 ns
# edges) rises at 0.3 us + k us, EN (0 to 1.2 V) at TEN. Power-down currents (uA): AVDD
# 0.2 plus a sawtooth of 0.1 peak in each cycle (mean 0.05), DVDD 0.03, VOUT 0.01, VIN
# 0.008, IBIAS 0.002, and a 1 mA spike 0.2 to 0.25 us into the first whole cycle; the
# partial cycle before it has one too. Active: AVDD 300, from 15.3 us 250 plus a sawtooth of
# 40 peak (mean 20), DVDD 2.
proc supply_file {path ten tend {columns {time iavdd idvdd ivout ivin iibias en clk}}} {
    set P 1e-6
    set cols [dict create]
    foreach c $columns {dict set cols $c {}}
    set n [expr {int(round($tend / 5e-9))}]
    for {set j 0} {$j <= $n} {incr j} {
        set t [expr {$j * 5e-9}]
        set u [expr {$t - 0.3e-6}]
        set k [expr {int(floor($u / $P + 1e-9))}]
        set tau [expr {$u - $k * $P}]
        set saw [expr {$tau / $P}]
        set on [expr {$t >= $ten}]
        if {!$on} {
            set v(iavdd) [expr {0.2e-6 + 0.1e-6 * $saw}]
            if {($t > 0.1e-6 && $t < 0.15e-6) || ($t > 0.5e-6 && $t < 0.55e-6)} {
                set v(iavdd) 1e-3
            }
            set v(idvdd) 0.03e-6
            set v(ivout) 0.01e-6
            set v(ivin) 0.008e-6
            set v(iibias) 0.002e-6
        } else {
            set v(iavdd) [expr {$t < 15.3e-6 - 1e-12 ? 300e-6 : 250e-6 + 40e-6 * $saw}]
            set v(idvdd) 2e-6
            set v(ivout) 4e-6
            set v(ivin) 4e-6
            set v(iibias) 5e-6
        }
        set v(time) $t
        set v(en) [expr {min(1.2, max(0.0, 1.2 * ($t - $ten + 1e-9) / 2e-9))}]
        set ph [expr {$u < 0 ? $u + $P : $tau}]
        set c [expr {$ph < 0.5 * $P ? 1.2 : 0.0}]
        if {$ph >= $P - 1e-9} {set c [expr {0.6 * ($ph - $P + 1e-9) / 1e-9}]}
        if {$ph < 1e-9} {set c [expr {0.6 + 0.6 * $ph / 1e-9}]}
        set v(clk) $c
        foreach c $columns {dict lappend cols $c $v($c)}
    }
    empas::wrdata::write $path $columns [dict values $cols]
}

# A sawtooth of peak A sampled every 5 ns has the trapezoidal mean A*(1 - 5 ns/1 us)/2 over a
# whole cycle (its drop falls between two samples): 0.04975 uA and 19.9 uA here.
test post_supply-1.1 {power-down and active means over whole cycles} -body {
    set dir [newcase]
    supply_file [file join $dir supply.dat] 6.5e-6 25.6e-6
    set f [figures post_supply.tcl $dir]
    set out {}
    foreach {name want} {ipd_ua 0.29975 ipd_avdd_ua 0.24975 ipd_dvdd_ua 0.03 ipd_vout_ua 0.01
            ipd_vin_ua 0.008 ipd_ibias_ua 0.002 iavdd_ua 269.9 idvdd_ua 2} {
        lappend out $name [near [dict get $f $name] $want 1e-5]
    }
    lappend out figures [dict size $f]
} -result {ipd_ua 1 ipd_avdd_ua 1 ipd_dvdd_ua 1 ipd_vout_ua 1 ipd_vin_ua 1 ipd_ibias_ua 1 iavdd_ua 1 idvdd_ua 1 figures 8}

test post_supply-1.2 {the shortest power-down that counts: 3 cycles after the first} -body {
    # EN at 4.5 us: whole cycles 0.3 .. 4.3 us, the first left out
    set dir [newcase]
    supply_file [file join $dir supply.dat] 4.5e-6 25.6e-6
    set f [figures post_supply.tcl $dir]
    list [near [dict get $f ipd_ua] 0.29975 1e-5] [near [dict get $f iavdd_ua] 269.9 1e-5]
} -result {1 1}

test post_supply-2.1 {fewer than 3 power-down cycles after the first fails} -body {
    set dir [newcase]
    supply_file [file join $dir supply.dat] 3.5e-6 25.6e-6
    failure post_supply.tcl $dir
} -match glob -result {*2 whole power-down cycles*fewer than 3*}

test post_supply-2.2 {fewer than 10 active cycles fails} -body {
    set dir [newcase]
    supply_file [file join $dir supply.dat] 6.5e-6 16.0e-6
    failure post_supply.tcl $dir
} -match glob -result {*whole cycles after EN rises, fewer than 10*}

test post_supply-2.3 {EN that never rises fails} -body {
    set dir [newcase]
    supply_file [file join $dir supply.dat] 1.0 25.6e-6
    failure post_supply.tcl $dir
} -match glob -result {*EN never rises*}

test post_supply-2.4 {a missing pin current fails} -body {
    set dir [newcase]
    supply_file [file join $dir supply.dat] 6.5e-6 25.6e-6 {time iavdd idvdd ivout ivin en clk}
    failure post_supply.tcl $dir
} -match glob -result {*no column iibias*}

test post_supply-2.5 {missing file fails} -body {
    failure post_supply.tcl [newcase]
} -match glob -result {*no file*supply.dat*}

test post_supply-2.6 {a ragged row fails} -body {
    set dir [newcase]
    set path [file join $dir supply.dat]
    supply_file $path 6.5e-6 25.6e-6
    set f [open $path a]; puts $f " 3e-5 1e-6 1e-6 1e-6 1e-6 1e-6 1.2"; close $f
    failure post_supply.tcl $dir
} -match glob -result {*7 fields, the header names 8*}

file delete -force $tmp
cleanupTests
