* elasticdelay deck template: input capacitance of pin ${related_pin} of ${subckt}
* The input is driven by the benches' input waveform (slew index ${slew_ns} ns) while
* the output ${pin} switches into its load; the capacitance of each edge is the charge
* the source delivers while the input moves between its slew thresholds, divided by
* that voltage step: C = |Q| / ((hi - lo) * Vdd).  (The whole edge's charge includes
* the overlap charge that arrives after the input has settled, as the cell's output
* swings: at 1.2 V, 55 C an INV_X1 input drew 1.98 fF over the whole edge, 1.72 fF
* over the slew-threshold window, and acted on a driving INV_X1 like 1.66-1.77 fF --
* docs/model.md.)
* Time step: the largest step (the last figure of `tran`) is the step between edges;
* inside an edge ngspice's truncation-error control (trtol, set per point) keeps it
* fine; the input edge is resolved by its vertices (breakpoints).
* Every transient stops after a count of time points (ngspice's `stop after`, set per
* point by decks.count_limit): a point that reaches it is a failed point, named.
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
option trtol=${trtol}
stop after ${count_limit}
tran ${tmax} ${tstop} 0 ${tmax}
let tend = time[length(time)-1]
let npts = length(time)
print tend
print npts
meas tran q_first integ i(vin) from=${t_win1_from} to=${t_win1_to}
meas tran q_second integ i(vin) from=${t_win2_from} to=${t_win2_to}
meas tran v_settle_first find v(out) at=${t_settle_first}
meas tran v_settle_second find v(out) at=${t_settle_second}
print q_first
print q_second
print v_settle_first
print v_settle_second
echo @@end ${idx}
delete all
destroy all
*<<< point
quit
.endc
.end
