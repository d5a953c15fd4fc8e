* elasticdelay cell netlist: INV X1 5V0 (Liberty cell INV_X1_5V0), the g5v0d10v5 family
* Y = !A.  nfet W=0.8 L=0.5, pfet W=1.8 L=0.5 (model units: the kit's library sets
* .option scale=1.0u, so w and l are written in um), on sky130_fd_pr__nfet_g5v0d10v5 /
* sky130_fd_pr__pfet_g5v0d10v5, at the cell's own supply: 5.0 V nominal, the kit's
* statement (libs.tech/xschem/sky130_fd_pr/README.md line 43: "| `nfet_g5v0d10v5.sym`
* |10.5V Vds, 5V Vgs N-type Fet|", line 49 the same for the pfet;
* libs.tech/combined/continuous/models_fet.spice line 15379 "*  Nmos HV 5V Model" and
* line 36914 "*  Pmos 5V (HV) Model" over the two subcircuits), down to 2.5 V.
* Why: L = 0.5 um is the shortest length the two devices' model bins allow (every
* bin's lmin is 5e-07 m or more).  The nfet is 0.8 um, inside its bin 0.75-1.0 um off
* the edges; the pfet width makes the rising delay equal the falling one into four
* copies of the cell at 5.0 V, 25 C (pfet 1.4 / 1.6 / 1.8 / 2.0 um: rise / fall 1.228 /
* 1.092 / 0.974 / 0.872), inside its bin 1-3 um.
* Measured at 5.0 V, 25 C: rising Y 101.63 ps, falling Y 104.39 ps (rise / fall 0.974);
* input capacitance 4.08 fF (A rising) / 3.82 fF (A falling).  At 2.5 V, 25 C the same
* deck gives 202.34 ps / 155.15 ps (1.304): the pfet's drive falls faster with the
* supply than the nfet's.
* Drain and source: ad = as = W x 0.265, pd = ps = 2 (W + 0.265) (um^2, um): the
* diffusion beside a contacted gate by the kit's DRC rules licon.11 + licon.1 +
* licon.5 (libs.tech/klayout/drc/sky130A.lydrc); without it ngspice-45 stalled on this
* cell (elasticdelay.family_5v0.SD_LENGTH, docs/g5.md).
* Deck (studies/g5_ranges.py size, 2026-12-18 08:36 UTC, commit 681df84, every
* candidate with the diffusion above; written under the study's work
* folder, ELASTICDELAY_WORK/g5study/size, not kept):
* .lib combined/sky130.lib.spice tt, .temp 25, a linear ramp of 0.1 ns rail to rail
* drives a copy of the cell, whose output drives this one through a 0 V probe; four
* copies load it (their outputs open); tran step 1p, method=gear reltol=1e-4;
* .meas trig v(A)=Vdd/2, targ v(Y)=Vdd/2 (50%-50%), ngspice-45.  The input capacitance
* is the probe's charge while A crosses 20-80%, over that step.  tests/test_g5_cell.py
* repeats the delay check with its own deck (bound 25%).
* The device names are parameters of this netlist: ${nfet} and ${pfet} are filled in
* with the g5v0d10v5 devices (elasticdelay.family_5v0.render_netlist).
.subckt INV_X1_5V0 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB ${nfet} w=0.8 l=0.5 ad=0.212 as=0.212 pd=2.13 ps=2.13
XMP Y A VPWR VPB ${pfet} w=1.8 l=0.5 ad=0.477 as=0.477 pd=4.13 ps=4.13
.ends INV_X1_5V0
