# EMPAS wake bench (command bench `wake`): the slope after EN rises, and the clamp's start-up.
#   1. benches/wake.sp: cases a and b (cores at VOUT - VIN = 0.5 and 2.3 V, sequencer
#      co-simulated, two wakes), then s and d (I1 after EN at 0.2 V, and after VOUT leaves the
#      clamp point); with SIGNOFF_FSONLY = 1, core B's first wake alone.
#   2. benches/wake_c.sp: case c (the core at 0.2 V, sequencer co-simulated, two wakes), in a
#      process of its own (d_cosim loads Icarus once a process); not with SIGNOFF_FSONLY = 1.
#   3. meas/post_wake.tcl on the files they wrote, whose figures this bench prints.
# Decks are run behind $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, with
# benches/empas_tb.inc and circuits/empas_core.spice inlined in place of their .include lines
# and $ROOT as the project's root. Exits 1 on any failed run or missing file, with no figure.
#
#     tclsh benches/wake.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root meas post.tcl]
source [file join $root meas runspice.tcl]

namespace eval empas::wakebench {
    variable inlined {benches/empas_tb.inc circuits/empas_core.spice}
}

# body PATH FSONLY: the deck PATH with its .include lines of the inlined files taken out, $ROOT
# replaced by the project's root and `.param fsonly = ...` set to FSONLY where it has one.
proc empas::wakebench::body {path fsonly} {
    variable inlined
    set out {}
    set seen {}
    foreach line [split [empas::runspice::text $path] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line - f] && $f in $inlined} {
            lappend seen $f
            continue
        }
        lappend out $line
    }
    if {[lsort $seen] ne [lsort $inlined]} {
        error "$path: includes [join $seen {, }], not [join $inlined {, }]"
    }
    set body [string map [list {$ROOT} $::root] [join $out \n]]
    regsub -line {^\.param fsonly = .*$} $body ".param fsonly = $fsonly" body
    return $body
}

if {[catch {
    set dir [empas::post::dir]
    set fsonly 0
    if {[info exists ::env(SIGNOFF_FSONLY)] && $::env(SIGNOFF_FSONLY) ne ""} {
        set fsonly [expr {int($::env(SIGNOFF_FSONLY))}]
    }
    set vvp [file join $root build rtl wake_seq.vvp]
    if {![file isfile $vvp]} {
        error "there is no file $vvp (make rtl)"
    }
    foreach f [glob -nocomplain -directory $dir wake_slope_*.dat wake_start_*.dat] {
        file delete -force $f
    }
    set ns empas::wakebench
    set inl [set ${ns}::inlined]
    if {$fsonly} {
        set d [empas::runspice::deck $dir wake_ab [${ns}::body benches/wake.sp 1] $inl]
        empas::runspice::spice $dir $d {wake_slope_b.dat wake_start_b.dat}
    } else {
        set d [empas::runspice::deck $dir wake_ab [${ns}::body benches/wake.sp 0] $inl]
        empas::runspice::spice $dir $d {wake_slope_a.dat wake_slope_b.dat wake_start_s.dat \
            wake_start_d.dat}
        set d [empas::runspice::deck $dir wake_c [${ns}::body benches/wake_c.sp 0] $inl]
        empas::runspice::spice $dir $d {wake_slope_c.dat}
    }
} msg]} {
    puts stderr "wake: $msg"
    exit 1
}
if {[catch {exec tclsh [file join $root meas post_wake.tcl] 2>@1} out]} {
    puts $out
    exit 1
}
puts $out
