# Pin-access harness: a few rows of kit cells around the cells under test, then
# pin_access and a global + detailed route. Variables are set by the caller:
#   lefs (tech LEF first), def_file, drc_file, tracks_tcl, dut_masters
# Lines starting with "PA_" are read back by tolerant_sizer/verify/openroad.py.

foreach f $lefs { read_lef $f }
read_def $def_file
source $tracks_tcl
set_routing_layers -signal met1-met5
place_pins -hor_layers met3 -ver_layers met2
# A pin without any access point stops pin_access with DRT-0073: report it and stop.
if {[catch {pin_access} err]} {
  puts "PA_PIN_ACCESS_FAILED $err"
  puts "PA_DONE"
  return
}

# Access points of the cells under test: one instance per master in this design, so
# every access point of a master's pin belongs to that one instance.
set block [ord::get_db_block]
foreach ap [$block getAccessPoints] {
  set mpin [$ap getMPin]
  if {$mpin eq "NULL"} { continue }
  set master [[$mpin getMaster] getName]
  if {[lsearch -exact $dut_masters $master] < 0} { continue }
  puts "PA_AP $master [[$mpin getMTerm] getName] [join [$ap getPoint] " "] [[$ap getLayer] getName]"
}

if {[catch {global_route} err]} {
  puts "PA_ERROR global_route: $err"
} elseif {[catch {detailed_route -output_drc $drc_file} err]} {
  puts "PA_ERROR detailed_route: $err"
} else {
  puts "PA_DRVS [drt::detailed_route_num_drvs]"
}
puts "PA_DONE"
