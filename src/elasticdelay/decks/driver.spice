* elasticdelay deck template: the driver waveform, a real gate's output edge
* ${subckt} X1 is driven by a linear ramp (slew index ${slew_ns} ns); X1 drives X2,
* X2 drives X3 and X3 drives X4.  The edges of X2's output (node out: a gate driven
* by a gate, loaded by a gate) are sampled at fixed fractions of the swing; their
* normalized shape is the input waveform of the characterisation benches.
* Time step: the largest step (the last figure of `tran`) is the step between edges;
* inside an edge ngspice's truncation-error control (trtol, set per point) keeps it
* fine; the time points inside each output edge between its slew thresholds (n_a, n_b)
* are printed and checked (runner.reading, config.MIN_POINTS_PER_EDGE).
* Every transient stops after a count of time points (ngspice's `stop after`, set per
* point by decks.count_limit): a point that reaches it is a failed point, named.
.lib ${model_lib} ${process}
.include ${netlist}
.options ${options}
.temp ${temp}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 pwl(${pwl})
X1 ${ports_1} ${subckt}
X2 ${ports_2} ${subckt}
X3 ${ports_3} ${subckt}
X4 ${ports_4} ${subckt}
.control
set numdgt=12
*>>> point
echo @@point ${idx}
alter vdd dc=${vdd}
alter vin pwl = [ ${pwl_vec} ]
option temp=${temp}
option trtol=${trtol}
stop after ${count_limit}
tran ${tmax} ${tstop} 0 ${tmax}
let tend = time[length(time)-1]
let npts = length(time)
print tend
print npts
${level_meas}
meas tran v_settle_first find v(out) at=${t_settle_first}
meas tran v_settle_second find v(out) at=${t_settle_second}
${level_print}
print v_settle_first
print v_settle_second
echo @@end ${idx}
delete all
destroy all
*<<< point
quit
.endc
.end
