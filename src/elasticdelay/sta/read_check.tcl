# elasticdelay: OpenSTA reads every Liberty file named in $ed_libs.
# Run by elasticdelay.sta.sta_read, which sets ed_libs and fails on any line of
# output other than the ED_ lines below (every Error or Warning of OpenSTA included)
# and on a missing ED_DONE line.
foreach ed_lib $ed_libs {
  read_liberty $ed_lib
  puts "ED_READ $ed_lib"
}
foreach ed_l [get_libs *] {
  puts "ED_LIB [get_name $ed_l]"
}
puts "ED_DONE"
