* elasticdelay deck template: a chain of ${stages} ${subckt} (${flavour}) stages
* Transistor level: the project's cell netlist, the kit's combined model library.
* Node n0 is the chain's input, driven by an ideal linear ramp whose
* ${slew_lo_pct}-${slew_hi_pct}% time is the slew index (${slew_ns} ns); it rises, holds
* while every stage settles, then falls.  Stage k drives node n<k>; each inner node is
* loaded only by the next stage's input, the last one by CL.
* One deck, one transient, written to a binary raw file; every measurement is made in
* Python on the waveforms (elasticdelay.reference.benches), none in this deck.
.lib ${model_lib} ${process}
.include ${netlist}
.options ${options}
.temp ${temp}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN n0 0 pwl(${pwl})
${stage_lines}
CL n${stages} 0 ${load}
.save ${saves}
.tran ${tmax} ${tstop} 0 ${tmax}
.end
