# Full DRC of one (flat) top cell; writes "scale", "count" and one "error" line per box.
gds read {{GDS}}
if {[lsearch -exact [cellname list allcells] {{TOP}}] < 0} {
    puts "TOS_ERROR: no cell {{TOP}} read from {{GDS}}"
    quit -noprompt
}
load {{TOP}}
select top cell
drc style drc(full)
drc check
drc catchup
set fh [open {{REPORT}} w]
puts $fh "scale\t[cif scale out]"
puts $fh "count\t[drc list count total]"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts $fh "error\t$why\t[join $b { }]"
    }
}
close $fh
puts "TOS_DONE"
quit -noprompt
