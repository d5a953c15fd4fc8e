# elasticdelay: extract one standard cell of the kit from its Magic layout, with
# parasitic capacitances, into a SPICE subcircuit.
#
# Run from the output folder by elasticdelay.correlate.extract as
#   magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/sky130A.magicrc extract_cell.tcl
# with the environment variables
#   ED_MAG   the kit's .mag file of the cell (read where it lies, not changed)
#   ED_CELL  the cell name (the .mag file's own name)
#   ED_OUT   the output folder (the .ext file and the netlist go here)
# It prints ED_EXTRACT_DONE <netlist> at the end; a run that does not print it failed.
#
# Units: the kit's magicrc sets "ext2spice scale off", and so does this script: the
# netlist gives lengths in um and areas in um^2 as bare numbers, to be read under the
# model library's ".option scale=1.0u".  Capacitances are written with their unit
# suffix (f), which the scale option does not touch.

if {[catch {
    set mag  $::env(ED_MAG)
    set cell $::env(ED_CELL)
    set out  $::env(ED_OUT)
} err]} {
    puts stderr "ED_EXTRACT_ERROR missing environment variable: $err"
    quit -noprompt
}
if {![file readable $mag]} {
    puts stderr "ED_EXTRACT_ERROR can't read $mag"
    quit -noprompt
}
cd $out

load $mag
if {[cellname list self] != $cell} {
    puts stderr "ED_EXTRACT_ERROR loaded [cellname list self], expected $cell"
    quit -noprompt
}
select top cell

# extraction: devices and capacitances (area, perimeter, coupling); no resistance
extract path $out
extract do capacitance
extract do coupling
extract do local
extract no resistance
extract no length
extract all

# netlist: the cell as a .subckt with every parasitic capacitance (cthresh 0)
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuits top on
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice merge none
ext2spice -p $out -o [file join $out $cell.spice] $cell

extract style
puts "ED_EXTRACT_DONE [file join $out $cell.spice]"
quit -noprompt
