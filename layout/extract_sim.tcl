# The drawn core's netlist for the macro's simulations: Magic extracts the flattened layout
# (build/layout/empas_quad.gds) as the sign-off extraction does, devices and capacitance to every
# net (no resistance), into build/layout/empas_quad.flat.spice; layout/merge_parallel.tcl then
# merges its parallel fingers. Inner nets take the schematic's names from labels placed at the
# points that layout/empas_quad.tcl lists (build/layout/empas_quad.nets). Sourced by `make layout`
# (magic -dnull -noconsole with the kit's magicrc), run from the project's root.
set dir build/layout
crashbackups stop
drc off
gds read $dir/empas_quad.gds
load empas_quad
flatten empas_quad_flat
load empas_quad_flat
snap internal
units microns
set f [open $dir/empas_quad.nets r]
foreach line [split [read $f] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
    lassign $line n x y
    box values [expr {$x - 0.01}] [expr {$y - 0.01}] [expr {$x + 0.01}] [expr {$y + 0.01}]
    label $n c metal3
}
close $f
select top cell
cd $dir
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o empas_quad.flat.spice
quit -noprompt
