# C-only parasitic netlist: every coupling and substrate capacitance, no resistance.
gds read {{GDS}}
if {[lsearch -exact [cellname list allcells] {{TOP}}] < 0} {
    puts "TOS_ERROR: no cell {{TOP}} read from {{GDS}}"
    quit -noprompt
}
load {{TOP}}
select top cell
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {{OUT}}
puts "TOS_DONE"
quit -noprompt
