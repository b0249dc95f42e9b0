# EMPAS measurements: ngspice wrdata files.
#
# The benches write their vectors with `set wr_singlescale` and `set wr_vecnames`: one line of
# vector names (the scale first, e.g. `time` or `frequency`), then one row of numbers per point,
# in the decimal exponent form that ngspice prints. A complex vector would come out as two
# columns under one name; the decks write real vectors only (tv_re, tv_im, ...), so a repeated
# name is an error here rather than a column silently lost.

namespace eval empas::wrdata {
    # One field as ngspice prints it: decimal only, so that nan, inf and hex are refused.
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# read PATH: the columns of a wrdata file, as a dict vector name -> list of doubles.
# Refuses a missing or empty file, a first line that is not a line of names, a repeated name,
# a non-numeric field, a row whose field count differs from the header's, and fewer than 2 rows.
proc empas::wrdata::read {path} {
    variable number
    if {![file isfile $path]} {
        error "wrdata: no file $path"
    }
    set f [open $path r]
    try {
        set text [::read $f]
    } finally {
        close $f
    }
    set names {}
    set lineno 0
    set nrows 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            foreach name $fields {
                if {[regexp $number $name]} {
                    error "wrdata: $path line $lineno: no header (first line holds the number $name, not vector names)"
                }
                if {$name in $names} {
                    error "wrdata: $path line $lineno: vector name $name appears twice (complex vector?)"
                }
                lappend names $name
            }
            set ncol [llength $names]
            for {set c 0} {$c < $ncol} {incr c} {
                set col($c) {}
            }
            continue
        }
        if {[llength $fields] != $ncol} {
            error "wrdata: $path line $lineno: [llength $fields] fields, the header names $ncol"
        }
        set c 0
        foreach field $fields {
            if {![regexp $number $field]} {
                error "wrdata: $path line $lineno: non-numeric field '$field' in column [lindex $names $c]"
            }
            lappend col($c) [scan $field %g]
            incr c
        }
        incr nrows
    }
    if {![llength $names]} {
        error "wrdata: $path is empty"
    }
    if {$nrows < 2} {
        error "wrdata: $path holds $nrows rows of data, fewer than 2"
    }
    set data [dict create]
    set c 0
    foreach name $names {
        dict set data $name $col($c)
        incr c
    }
    return $data
}

# column DATA NAME: the list of values of vector NAME in DATA (as returned by read).
proc empas::wrdata::column {data name} {
    if {![dict exists $data $name]} {
        error "wrdata: no column $name (columns: [dict keys $data])"
    }
    return [dict get $data $name]
}

# write PATH NAMES COLUMNS: a file in the same form, header NAMES and one column per list in
# COLUMNS (all of equal length), each value as ngspice prints it (%.8e).
proc empas::wrdata::write {path names columns} {
    if {[llength $names] != [llength $columns] || ![llength $names]} {
        error "wrdata: [llength $names] names for [llength $columns] columns"
    }
    set n [llength [lindex $columns 0]]
    foreach c $columns {
        if {[llength $c] != $n} {
            error "wrdata: columns of unequal length"
        }
    }
    set f [open $path w]
    try {
        set head ""
        foreach name $names {
            append head [format " %-15s" $name]
        }
        puts $f $head
        for {set i 0} {$i < $n} {incr i} {
            set row ""
            foreach c $columns {
                append row [format " %.8e" [lindex $c $i]]
            }
            puts $f $row
        }
    } finally {
        close $f
    }
    return $path
}
