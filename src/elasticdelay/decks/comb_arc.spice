* elasticdelay deck template: combinational arc ${related_pin} -> ${pin} of ${subckt} (${sense})
* One ngspice session loads the model library once and loops over its points; every
* point block below alters every value it uses (supply, input ramp, load,
* temperature), so no point depends on the one before it.
* Input: a linear ramp whose ${slew_lo_pct}-${slew_hi_pct}% time equals the slew index
* (full ramp = slew / derate / (hi - lo)); first edge ${first_in_edge}, then back.
* Delay: input ${in_pct}% to output ${out_pct}%; transitions ${slew_lo_pct}% <-> ${slew_hi_pct}%.
.lib ${model_lib} ${process}
.include ${netlist}
.options ${options}
.temp ${temp}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 pwl(${pwl})
${side_sources}
XDUT ${ports} ${subckt}
CL out 0 ${load}
.control
set numdgt=12
*>>> point
echo @@point ${idx}
alter vdd dc=${vdd}
${alter_sides}
alter vin pwl = [ ${pwl_vec} ]
alter cl ${load}
option temp=${temp}
tran ${tmax} ${tstop} 0 ${tmax}
let tend = time[length(time)-1]
print tend
meas tran d_first trig v(in) val=${v_in_first} ${first_in_edge}=1 targ v(out) val=${v_out_first} ${first_out_edge}=1
meas tran t_first trig v(out) val=${v_first_a} ${first_out_edge}=1 targ v(out) val=${v_first_b} ${first_out_edge}=1
meas tran d_second trig v(in) val=${v_in_second} ${second_in_edge}=1 targ v(out) val=${v_out_second} ${second_out_edge}=1
meas tran t_second trig v(out) val=${v_second_a} ${second_out_edge}=1 targ v(out) val=${v_second_b} ${second_out_edge}=1
meas tran v_settle_first find v(out) at=${t_settle_first}
meas tran v_settle_second find v(out) at=${t_settle_second}
print d_first
print t_first
print d_second
print t_second
print v_settle_first
print v_settle_second
echo @@end ${idx}
destroy all
*<<< point
quit
.endc
.end
