* elasticdelay deck template: a closed ring of ${stages} ${subckt} (${flavour}) stages
* Transistor level: the project's cell netlist, the kit's FET models (the FET part of the
* combined library's process section: elasticdelay.reference.models).
* Stage k drives node n<k> from node n<k-1>; n0 is n${stages}, which closes the ring.
* Each node is loaded only by the next stage's input${load_note}.  The ring is started by an
* initial condition on n1 (held for the operating point, then released) and runs for
* a transient long enough for a fixed count of periods; the period and the stage
* delays are measured in Python on the waveforms (elasticdelay.reference.benches).
* Every transient stops after a count of time points: the reference runs this deck
* through elasticdelay.reference.spice.run_deck, which adds a .control block before
* .end (stop after N, run, write the raw file, quit), N the product's count limit
* (decks.count_limit) of this .tran line's tstop and largest step; a deck that
* reaches it is a failed run, named.
${models}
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
