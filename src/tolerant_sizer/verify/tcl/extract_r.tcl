# R netlist from extresist (its capacitances are discarded by magic.py: Magic issue 550).
gds read {{GDS}}
if {[lsearch -exact [cellname list allcells] {{TOP}}] < 0} {
    puts "TOS_ERROR: no cell {{TOP}} read from {{GDS}}"
    quit -noprompt
}
load {{TOP}}
select top cell
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0 rthresh 0
ext2spice -o {{OUT}}
puts "TOS_DONE"
quit -noprompt
