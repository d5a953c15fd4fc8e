* elasticdelay deck template: a chain of ${stages} ${subckt} (${flavour}) stages
* Transistor level: the project's cell netlist, the kit's FET models (the FET part of the
* combined library's process section: elasticdelay.reference.models).
* Node n0 is the chain's input, an ideal source driven by the PWL the bench gives
* (reference.input_pwl): with a driver waveform (the main job: the measured edge of an
* INV_X1 driving an INV_X1 at this supply and temperature, the tables' own input), that
* shape scaled in time so that its ${slew_lo_pct}-${slew_hi_pct}% time is the slew index
* (${slew_ns} ns) x slew_derate_from_library; with none, a linear ramp with that same
* ${slew_lo_pct}-${slew_hi_pct}% time.  It rises, holds while every stage settles, then
* falls.  Stage k drives node n<k>; each inner node is loaded only by the next stage's
* input, the last one by CL.
* One deck, one transient, written to a binary raw file; every measurement is made in
* Python on the waveforms (elasticdelay.reference.benches), none in this deck.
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
VIN n0 0 pwl(${pwl})
${stage_lines}
CL n${stages} 0 ${load}
.save ${saves}
.tran ${tmax} ${tstop} 0 ${tmax}
.end
