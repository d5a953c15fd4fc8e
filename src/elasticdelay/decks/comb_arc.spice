* elasticdelay deck template: combinational arc ${related_pin} -> ${pin} of ${subckt} (${sense})
* One ngspice session loads the model library once and loops over its points; every
* point block below alters every value it uses (supply, side inputs, input waveform,
* load, temperature), so no point depends on the one before it.
* Input: the PWL the bench gives (decks.point_values); first edge ${first_in_edge}, then
* back.  With a driver waveform (characterisation and the unseen points: the measured
* edge of an INV_X1 driving an INV_X1 at the point's own supply and temperature,
* decks/driver.spice), that shape stretched in time so that its
* ${slew_lo_pct}-${slew_hi_pct}% time is slew x derate.  With none (the kit correlation,
* whose header names a ramp), a linear ramp with the same ${slew_lo_pct}-${slew_hi_pct}%
* time, slew x derate, so slew x derate / (hi - lo) from rail to rail (derate:
* slew_derate_from_library; hi, lo: the slew thresholds as fractions of the swing).
* Delay: input ${in_pct}% to output ${out_pct}%.  Transitions: the time between the
* ${slew_lo_pct}% and ${slew_hi_pct}% crossings, divided by the derate when read
* (runner.reading).
* Time step: the largest step (the last figure of `tran`) is the step between edges;
* inside an edge ngspice's truncation-error control (trtol, set per point) keeps it
* fine; the time points inside each output edge between its slew thresholds (n_first,
* n_second) are printed and checked (runner.reading, config.MIN_POINTS_PER_EDGE).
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
meas tran d_first trig v(in) val=${v_in_first} ${first_in_edge}=1 targ v(out) val=${v_out_first} ${first_out_edge}=1
meas tran t_first trig v(out) val=${v_first_a} ${first_out_edge}=1 targ v(out) val=${v_first_b} ${first_out_edge}=1
meas tran d_second trig v(in) val=${v_in_second} ${second_in_edge}=1 targ v(out) val=${v_out_second} ${second_out_edge}=1
meas tran t_second trig v(out) val=${v_second_a} ${second_out_edge}=1 targ v(out) val=${v_second_b} ${second_out_edge}=1
meas tran ta_first when v(out)=${v_first_a} ${first_out_edge}=1
meas tran tb_first when v(out)=${v_first_b} ${first_out_edge}=1
meas tran ta_second when v(out)=${v_second_a} ${second_out_edge}=1
meas tran tb_second when v(out)=${v_second_b} ${second_out_edge}=1
let w_first = (time ge ta_first) and (time le tb_first)
let w_second = (time ge ta_second) and (time le tb_second)
let n_first = mean(w_first) * length(w_first)
let n_second = mean(w_second) * length(w_second)
meas tran v_settle_first find v(out) at=${t_settle_first}
meas tran v_settle_second find v(out) at=${t_settle_second}
print d_first
print t_first
print d_second
print t_second
print n_first
print n_second
print v_settle_first
print v_settle_second
echo @@end ${idx}
delete all
destroy all
*<<< point
quit
.endc
.end
