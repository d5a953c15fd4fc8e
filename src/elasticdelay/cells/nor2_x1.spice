* elasticdelay cell netlist: NOR2 X1
* Y = !(A | B).  Pull-up: two pfets in series, VPWR - A - n_x - B - Y, each W=2.5
* L=0.15; pull-down: two nfets in parallel, each W=0.9 L=0.15 (model units: the kit's
* library sets .option scale=1.0u, so w and l are written in um).
* Why: the pull-up's two series pfets are made 2.5 (2.5 x INV X1's 1.0): A, next to
* VPWR, also charges n_x through B, and the second nfet's drain loads Y; the nfets
* are made 0.9 (not 0.65) because a falling Y through A also discharges n_x.
* Sizes per threshold flavour, W/L in um (the lines below are std's; a flavour renders
* every ${pfet} line with its pfet length pl and the width times its factor pk,
* elasticdelay.cells.FLAVOURS):
*   device     std (nfet_01v8, pfet_01v8)  lvt (nfet_01v8_lvt, pfet_01v8_lvt)  hvt (nfet_01v8, pfet_01v8_hvt)
*   XMPA, XMPB 2.5/0.15                    2.65/0.35                           2.5/0.15
*   XMNA, XMNB 0.9/0.15                    0.9/0.15                            0.9/0.15
* Why per flavour: the std sizes with the flavour's devices, the lvt pfets at
* L = 0.35 and 1.06 times the std width (inv_x1.spice gives why).  In lvt the falling
* Y through A is the slowest edge (1.194): B's pfet is on, and its L = 0.35 channel
* (2.5 times the gate area of std's) loads Y and n_x, which the nfet discharges.
* Measured delay / INV X1's of the same flavour (rising Y, falling Y):
*   std: A (B=0) 1.019, 1.007; B (A=0) 0.901, 0.887.  Worst pull-up 1.019, pull-down 1.007.
*   lvt: A (B=0) 1.064, 1.194; B (A=0) 0.868, 0.958.  Worst pull-up 1.064, pull-down 1.194.
*   hvt: A (B=0) 1.013, 0.998; B (A=0) 0.907, 0.889.  Worst pull-up 1.013, pull-down 0.998.
* Deck (under /tmp, not kept): .lib combined/sky130.lib.spice tt, .temp 25, VDD 1.8 V,
* every arc an instance of its own with a linear input ramp of 100 ps rail to rail
* (60 ps 20-80%), the other inputs tied to the rails, 10 fF on Y; tran 0.5p 4.2n,
* method=gear; .meas trig v(in)=0.9 V, targ v(Y)=0.9 V (50%-50%), ngspice-45.
* INV X1 there: 86.4 ps rising, 60.5 ps falling.  The lvt and hvt figures: the same
* deck (.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7, as std's run gives
* again to the digits above) with the cells rendered in the flavour (2026-12-18);
* INV X1 there: lvt 86.7 ps rising, 54.5 falling; hvt 111.8, 60.5.
* tests/test_cells.py repeats the check in every flavour with its own deck (bound 25%).
* The device names are parameters of this netlist: ${nfet} and ${pfet} are filled in
* per threshold flavour (std: nfet_01v8/pfet_01v8; lvt; hvt).
.subckt NOR2_X1 A B Y VPWR VGND VPB VNB
XMPA n_x A VPWR VPB ${pfet} w=2.5 l=0.15
XMPB Y B n_x VPB ${pfet} w=2.5 l=0.15
XMNA Y A VGND VNB ${nfet} w=0.9 l=0.15
XMNB Y B VGND VNB ${nfet} w=0.9 l=0.15
.ends NOR2_X1
