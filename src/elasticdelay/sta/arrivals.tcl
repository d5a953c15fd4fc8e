# elasticdelay: arrivals and slews along one path, both edges, from OpenSTA.
# Run by elasticdelay.sta.sta_arrivals, which sets ed_lib, ed_netlist, ed_top,
# ed_sdc, ed_from, ed_to, ed_to_edge (rise, fall or empty: -rise_to / -fall_to /
# -to) and ed_through and parses the two text reports between the
# ED_REPORT_BEGIN/ED_REPORT_END lines; any other line of output fails the run.
# The text report is read rather than -format json: with sta 3.1.0 the json form
# gives 4 significant digits whatever -digits says, and no edge per pin.
read_liberty $ed_lib
read_verilog $ed_netlist
link_design $ed_top
read_sdc $ed_sdc

proc ed_report {edge} {
  global ed_from ed_to ed_to_edge ed_through
  set args [list -path_delay max -unconstrained -format full \
              -fields {slew cap input_pins} -digits 6]
  if {$ed_from eq ""} {
    lappend args -${edge}_from [all_inputs]
  } else {
    lappend args -${edge}_from [get_ports $ed_from]
  }
  foreach ed_pin $ed_through {
    lappend args -through [get_pins $ed_pin]
  }
  if {$ed_to_edge eq ""} {
    set ed_to_opt -to
  } else {
    set ed_to_opt -${ed_to_edge}_to
  }
  if {$ed_to eq ""} {
    lappend args $ed_to_opt [all_outputs]
  } else {
    lappend args $ed_to_opt [get_ports $ed_to]
  }
  puts "ED_REPORT_BEGIN $edge"
  report_checks {*}$args
  puts "ED_REPORT_END $edge"
}

ed_report rise
ed_report fall
puts "ED_DONE"
