* studies/g5_stall: the driver-bench point of INV_X1_5V0 that stalled (2.5 V, 120 C; input vertices on the 10 fs grid), taken out of its session deck (a main-job run with the 10 fs grid, 2026-12-18)
* elasticdelay deck template: the driver waveform, a real gate's output edge
* INV_X1_5V0 X1 is driven by a linear ramp (slew index 0.061 ns); X1 drives X2,
* X2 drives X3 and X3 drives X4.  The edges of X2's output (node out: a gate driven
* by a gate, loaded by a gate) are sampled at fixed fractions of the swing; their
* normalized shape is the input waveform of the characterisation benches.
.lib ${model_lib} tt
.include ${cell}
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.temp -3.000000000000e+01
VDD vdd 0 2.500000000000e+00
VSS vss 0 0
VIN in 0 pwl(0.000000000000e+00 0.000000000000e+00 1.000000000000e-11 0.000000000000e+00 1.508000000000e-11 1.250000000000e-01 2.017000000000e-11 2.500000000000e-01 2.525000000000e-11 3.750000000000e-01 3.033000000000e-11 5.000000000000e-01 3.542000000000e-11 6.250000000000e-01 4.050000000000e-11 7.500000000000e-01 4.558000000000e-11 8.750000000000e-01 5.067000000000e-11 1.000000000000e+00 5.575000000000e-11 1.125000000000e+00 6.083000000000e-11 1.250000000000e+00 6.592000000000e-11 1.375000000000e+00 7.100000000000e-11 1.500000000000e+00 7.608000000000e-11 1.625000000000e+00 8.117000000000e-11 1.750000000000e+00 8.625000000000e-11 1.875000000000e+00 9.133000000000e-11 2.000000000000e+00 9.642000000000e-11 2.125000000000e+00 1.015000000000e-10 2.250000000000e+00 1.065800000000e-10 2.375000000000e+00 1.116700000000e-10 2.500000000000e+00 2.099690000000e-09 2.500000000000e+00 2.104780000000e-09 2.375000000000e+00 2.109860000000e-09 2.250000000000e+00 2.114940000000e-09 2.125000000000e+00 2.120030000000e-09 2.000000000000e+00 2.125110000000e-09 1.875000000000e+00 2.130190000000e-09 1.750000000000e+00 2.135280000000e-09 1.625000000000e+00 2.140360000000e-09 1.500000000000e+00 2.145440000000e-09 1.375000000000e+00 2.150530000000e-09 1.250000000000e+00 2.155610000000e-09 1.125000000000e+00 2.160690000000e-09 1.000000000000e+00 2.165780000000e-09 8.750000000000e-01 2.170860000000e-09 7.500000000000e-01 2.175940000000e-09 6.250000000000e-01 2.181030000000e-09 5.000000000000e-01 2.186110000000e-09 3.750000000000e-01 2.191190000000e-09 2.500000000000e-01 2.196280000000e-09 1.250000000000e-01 2.201360000000e-09 0.000000000000e+00)
X1 in n1 vdd vss vdd vss INV_X1_5V0
X2 n1 out vdd vss vdd vss INV_X1_5V0
X3 out n3 vdd vss vdd vss INV_X1_5V0
X4 n3 n4 vdd vss vdd vss INV_X1_5V0
.control
set numdgt=12
echo @@point 5
alter vdd dc=2.500000000000e+00
alter vin pwl = [ 0.000000000000e+00 0.000000000000e+00 1.000000000000e-11 0.000000000000e+00 1.508000000000e-11 1.250000000000e-01 2.017000000000e-11 2.500000000000e-01 2.525000000000e-11 3.750000000000e-01 3.033000000000e-11 5.000000000000e-01 3.542000000000e-11 6.250000000000e-01 4.050000000000e-11 7.500000000000e-01 4.558000000000e-11 8.750000000000e-01 5.067000000000e-11 1.000000000000e+00 5.575000000000e-11 1.125000000000e+00 6.083000000000e-11 1.250000000000e+00 6.592000000000e-11 1.375000000000e+00 7.100000000000e-11 1.500000000000e+00 7.608000000000e-11 1.625000000000e+00 8.117000000000e-11 1.750000000000e+00 8.625000000000e-11 1.875000000000e+00 9.133000000000e-11 2.000000000000e+00 9.642000000000e-11 2.125000000000e+00 1.015000000000e-10 2.250000000000e+00 1.065800000000e-10 2.375000000000e+00 1.116700000000e-10 2.500000000000e+00 3.039710000000e-09 2.500000000000e+00 3.044800000000e-09 2.375000000000e+00 3.049880000000e-09 2.250000000000e+00 3.054960000000e-09 2.125000000000e+00 3.060050000000e-09 2.000000000000e+00 3.065130000000e-09 1.875000000000e+00 3.070210000000e-09 1.750000000000e+00 3.075300000000e-09 1.625000000000e+00 3.080380000000e-09 1.500000000000e+00 3.085460000000e-09 1.375000000000e+00 3.090550000000e-09 1.250000000000e+00 3.095630000000e-09 1.125000000000e+00 3.100710000000e-09 1.000000000000e+00 3.105800000000e-09 8.750000000000e-01 3.110880000000e-09 7.500000000000e-01 3.115960000000e-09 6.250000000000e-01 3.121050000000e-09 5.000000000000e-01 3.126130000000e-09 3.750000000000e-01 3.131210000000e-09 2.500000000000e-01 3.136300000000e-09 1.250000000000e-01 3.141380000000e-09 0.000000000000e+00 ]
option temp=1.200000000000e+02
${stop}
tran 1.211686271932e-12 6.069427438608e-09 0 1.211686271932e-12
let tend = time[length(time)-1]
print tend
meas tran a_0 when v(out)=2.500000000000e-02 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_0 when v(out)=2.475000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_1 when v(out)=5.000000000000e-02 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_1 when v(out)=2.450000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_2 when v(out)=1.250000000000e-01 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_2 when v(out)=2.375000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_3 when v(out)=2.500000000000e-01 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_3 when v(out)=2.250000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_4 when v(out)=3.750000000000e-01 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_4 when v(out)=2.125000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_5 when v(out)=5.000000000000e-01 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_5 when v(out)=2.000000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_6 when v(out)=7.500000000000e-01 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_6 when v(out)=1.750000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_7 when v(out)=1.000000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_7 when v(out)=1.500000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_8 when v(out)=1.250000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_8 when v(out)=1.250000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_9 when v(out)=1.500000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_9 when v(out)=1.000000000000e+00 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_10 when v(out)=1.750000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_10 when v(out)=7.500000000000e-01 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_11 when v(out)=2.000000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_11 when v(out)=5.000000000000e-01 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_12 when v(out)=2.125000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_12 when v(out)=3.750000000000e-01 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_13 when v(out)=2.250000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_13 when v(out)=2.500000000000e-01 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_14 when v(out)=2.375000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_14 when v(out)=1.250000000000e-01 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_15 when v(out)=2.450000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_15 when v(out)=5.000000000000e-02 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran a_16 when v(out)=2.475000000000e+00 rise=LAST from=0.000000000000e+00 to=3.039713719304e-09
meas tran b_16 when v(out)=2.500000000000e-02 fall=LAST from=3.039713719304e-09 to=6.069427438608e-09
meas tran v_settle_first find v(out) at=3.039713719304e-09
meas tran v_settle_second find v(out) at=6.068821595472e-09
print a_0
print b_0
print a_1
print b_1
print a_2
print b_2
print a_3
print b_3
print a_4
print b_4
print a_5
print b_5
print a_6
print b_6
print a_7
print b_7
print a_8
print b_8
print a_9
print b_9
print a_10
print b_10
print a_11
print b_11
print a_12
print b_12
print a_13
print b_13
print a_14
print b_14
print a_15
print b_15
print a_16
print b_16
print v_settle_first
print v_settle_second
echo @@end 5
quit
.endc
.end
