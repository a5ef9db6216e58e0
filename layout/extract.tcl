# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl
# Flattens build/layout/cpdac.gds and extracts it with capacitance only. The
# port order is read from the schematic's netlist.

set gds [expr {[info exists env(CPDAC_GDS)] ? $env(CPDAC_GDS) : "build/layout/cpdac.gds"}]
set schematic [expr {[info exists env(CPDAC_SCHEMATIC)] ? $env(CPDAC_SCHEMATIC) : "build/netlist/cpdac.spice"}]
set out [expr {[info exists env(CPDAC_MAGIC_SPICE)] ? $env(CPDAC_MAGIC_SPICE) : "build/layout/cpdac_magic.spice"}]
set out [file normalize $out]
set work [file dirname $out]/extract

crashbackups stop
drc off

# PORT ORDER
set file [open $schematic]
set text [string map {"\n+" " "} [read $file]]
close $file
if {![regexp -line -nocase {^\.subckt\s+cpdac\s+(.*)$} $text -> ports]} {
    error "no .subckt cpdac in $schematic"
}

# READ AND FLATTEN
# The drawn top is renamed so that the flat copy carries the subcircuit's name.
gds read [file normalize $gds]
if {[cellname list exists cpdac] eq 0} { error "no cell cpdac in $gds" }
cellname rename cpdac cpdac_drawn
load cpdac_drawn
select top cell
expand
flatten -dotoplabels cpdac
load cpdac
select top cell

set index 1
foreach port $ports {
    if {[string match *=* $port]} break
    if {![port $port exists]} { error "no port $port in the layout" }
    port $port index $index
    incr index
}

# EXTRACT
file mkdir $work
cd $work
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $out cpdac
puts "EXTRACTED $out"
quit -noprompt
