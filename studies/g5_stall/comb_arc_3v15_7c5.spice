* studies/g5_stall: the comb_arc point of INV_X1_5V0 that stalled (3.15 V, 7.5 C, slew 0.47 ns, 5.6 fF; vertices as computed), taken out of its session deck (main job at e428612)
* elasticdelay deck template: combinational arc A -> Y of INV_X1_5V0 (negative_unate)
* One ngspice session loads the model library once and loops over its points; every
* point block below alters every value it uses (supply, side inputs, input waveform,
* load, temperature), so no point depends on the one before it.
* Input: the PWL the bench gives (decks.point_values); first edge rise, then
* back.  With a driver waveform (characterisation and the unseen points: the measured
* edge of an INV_X1 driving an INV_X1 at the point's own supply and temperature,
* decks/driver.spice), that shape stretched in time so that its
* 20-80% time is slew x derate.  With none (the kit correlation,
* whose header names a ramp), a linear ramp with the same 20-80%
* time, slew x derate, so slew x derate / (hi - lo) from rail to rail (derate:
* slew_derate_from_library; hi, lo: the slew thresholds as fractions of the swing).
* Delay: input 50% to output 50%.  Transitions: the time between the
* 20% and 80% crossings, divided by the derate when read
* (runner.reading).
.lib ${model_lib} tt
.include ${cell}
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.temp 7.500000000000e+00
VDD vdd 0 3.150000000000e+00
VSS vss 0 0
VIN in 0 pwl(0.000000000000e+00 0.000000000000e+00 1.000000000000e-11 0.000000000000e+00 1.046243278246e-11 3.150000000000e-02 1.092486556493e-11 6.300000000000e-02 1.208854511707e-11 1.575000000000e-01 1.372599714717e-11 3.150000000000e-01 1.520106473772e-11 4.725000000000e-01 1.659906019787e-11 6.300000000000e-01 1.927488814485e-11 9.450000000000e-01 2.193038023789e-11 1.260000000000e+00 2.469616976917e-11 1.575000000000e+00 2.772624980354e-11 1.890000000000e+00 3.136447770755e-11 2.205000000000e+00 3.559906019787e-11 2.520000000000e+00 3.884402746196e-11 2.677500000000e+00 4.390984743136e-11 2.835000000000e+00 5.540039867982e-11 2.992500000000e+00 7.117565387270e-11 3.087000000000e+00 7.935580781404e-11 3.118500000000e+00 8.753596175538e-11 3.150000000000e+00 8.626691279731e-10 3.150000000000e+00 8.631036304460e-10 3.118500000000e+00 8.635381329189e-10 3.087000000000e+00 8.646618908026e-10 2.992500000000e+00 8.662981719406e-10 2.835000000000e+00 8.677719457053e-10 2.677500000000e+00 8.691586465538e-10 2.520000000000e+00 8.718859254684e-10 2.205000000000e+00 8.747528658922e-10 1.890000000000e+00 8.777150692590e-10 1.575000000000e+00 8.807772771631e-10 1.260000000000e+00 8.841136354371e-10 9.450000000000e-01 8.881586465538e-10 6.300000000000e-01 8.907160901764e-10 4.725000000000e-01 8.943089256045e-10 3.150000000000e-01 9.013092432233e-10 1.575000000000e-01 9.314455243613e-10 6.300000000000e-02 9.411933804346e-10 3.150000000000e-02 9.509412365079e-10 0.000000000000e+00)

XDUT in out vdd vss vdd vss INV_X1_5V0
CL out 0 1.600000000000e-15
.control
set numdgt=12
echo @@point 30
alter vdd dc=3.150000000000e+00

alter vin pwl = [ 0.000000e+00 0.000000000000e+00 1.000000e-11 0.000000000000e+00 1.600100e-11 3.150000000000e-02 2.200300e-11 6.300000000000e-02 3.710500e-11 1.575000000000e-01 5.835500e-11 3.150000000000e-01 7.749800e-11 4.725000000000e-01 9.564100e-11 6.300000000000e-01 1.303670e-10 9.450000000000e-01 1.648290e-10 1.260000000000e+00 2.007230e-10 1.575000000000e+00 2.400470e-10 1.890000000000e+00 2.872630e-10 2.205000000000e+00 3.422180e-10 2.520000000000e+00 3.843300e-10 2.677500000000e+00 4.500730e-10 2.835000000000e+00 5.991940e-10 2.992500000000e+00 8.039220e-10 3.087000000000e+00 9.100810e-10 3.118500000000e+00 1.016241e-09 3.150000000000e+00 2.666387e-09 3.150000000000e+00 2.672026e-09 3.118500000000e+00 2.677665e-09 3.087000000000e+00 2.692249e-09 2.992500000000e+00 2.713484e-09 2.835000000000e+00 2.732610e-09 2.677500000000e+00 2.750607e-09 2.520000000000e+00 2.786000e-09 2.205000000000e+00 2.823207e-09 1.890000000000e+00 2.861650e-09 1.575000000000e+00 2.901390e-09 1.260000000000e+00 2.944688e-09 9.450000000000e-01 2.997184e-09 6.300000000000e-01 3.030373e-09 4.725000000000e-01 3.077000e-09 3.150000000000e-01 3.167849e-09 1.575000000000e-01 3.558949e-09 6.300000000000e-02 3.685454e-09 3.150000000000e-02 3.811959e-09 0.000000000000e+00 ]
alter cl 5.610860000000e-15
option temp=7.500000000000e+00
${stop}
tran 6.211729486601e-13 5.322774543695e-09 0 6.211729486601e-13
let tend = time[length(time)-1]
print tend
meas tran d_first trig v(in) val=1.575000000000e+00 rise=1 targ v(out) val=1.575000000000e+00 fall=1
meas tran t_first trig v(out) val=2.520000000000e+00 fall=1 targ v(out) val=6.300000000000e-01 fall=1
meas tran d_second trig v(in) val=1.575000000000e+00 fall=1 targ v(out) val=1.575000000000e+00 rise=1
meas tran t_second trig v(out) val=6.300000000000e-01 rise=1 targ v(out) val=2.520000000000e+00 rise=1
meas tran v_settle_first find v(out) at=2.666387271847e-09
meas tran v_settle_second find v(out) at=5.322463957221e-09
print d_first
print t_first
print d_second
print t_second
print v_settle_first
print v_settle_second
echo @@end 30
quit
.endc
.end
