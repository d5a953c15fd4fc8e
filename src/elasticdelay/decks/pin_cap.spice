* elasticdelay deck template: input capacitance of pin ${related_pin} of ${subckt}
* The input is driven by an ideal ramp (slew index ${slew_ns} ns) while the output
* ${pin} switches into its load; the capacitance of each edge is the charge the
* source delivers from the start of the ramp until everything has settled, divided
* by the swing: C = |Q| / Vdd.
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
meas tran q_first integ i(vin) from=${t_first_from} to=${t_first_to}
meas tran q_second integ i(vin) from=${t_second_from} to=${tstop}
meas tran v_settle_first find v(out) at=${t_first_to}
meas tran v_settle_second find v(out) at=${t_settle_second}
print q_first
print q_second
print v_settle_first
print v_settle_second
echo @@end ${idx}
destroy all
*<<< point
quit
.endc
.end
