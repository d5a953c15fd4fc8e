* elasticdelay deck template: a closed ring of ${stages} ${subckt} (${flavour}) stages
* Transistor level: the project's cell netlist, the kit's combined model library.
* Stage k drives node n<k> from node n<k-1>; n0 is n${stages}, which closes the ring.
* Each node is loaded only by the next stage's input${load_note}.  The ring is started by an
* initial condition on n1 (held for the operating point, then released) and runs for
* a transient long enough for a fixed count of periods; the period and the stage
* delays are measured in Python on the waveforms (elasticdelay.reference.benches).
.lib ${model_lib} ${process}
.include ${netlist}
.options ${options}
.temp ${temp}
VDD vdd 0 ${vdd}
VSS vss 0 0
${stage_lines}
${load_lines}
.ic v(n1)=${ic_n1}
.save ${saves}
.tran ${tmax} ${tstop} 0 ${tmax}
.end
