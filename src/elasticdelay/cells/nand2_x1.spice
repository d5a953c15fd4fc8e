* elasticdelay cell netlist: NAND2 X1
* Y = !(A & B).  Pull-down: two nfets in series, Y - A - n_x - B - VGND, each
* W=1.05 L=0.15; pull-up: two pfets in parallel, each W=1.2 L=0.15 (model units:
* the kit's library sets .option scale=1.0u, so w and l are written in um).
* Why: the pull-down's two series nfets are made 1.05/0.65 of INV X1's width, less
* than twice it (the upper device's source rises only part way); the pull-up's
* pfets are made 1.2 so that the slower one, B (it also charges n_x through A), is
* as fast as INV X1 in spite of the second pfet's drain on Y.
* Sizes per threshold flavour, W/L in um (the lines below are std's; a flavour renders
* every ${pfet} line with its pfet length pl and the width times its factor pk,
* elasticdelay.cells.FLAVOURS):
*   device     std (nfet_01v8, pfet_01v8)  lvt (nfet_01v8_lvt, pfet_01v8_lvt)  hvt (nfet_01v8, pfet_01v8_hvt)
*   XMNA, XMNB 1.05/0.15                   1.05/0.15                           1.05/0.15
*   XMPA, XMPB 1.2/0.15                    1.27/0.35                           1.2/0.15
* Why per flavour: the std sizes with the flavour's devices, the lvt pfets at
* L = 0.35 and 1.06 times the std width (inv_x1.spice gives why), so that the cell
* keeps its drive against its own flavour's INV X1.
* Measured delay / INV X1's of the same flavour (rising Y, falling Y):
*   std: A (B=1) 0.922, 0.989; B (A=1) 1.016, 1.010.  Worst pull-up 1.016, pull-down 1.010.
*   lvt: A (B=1) 0.920, 0.985; B (A=1) 1.006, 0.978.  Worst pull-up 1.006, pull-down 0.985.
*   hvt: A (B=1) 0.921, 0.991; B (A=1) 1.019, 1.012.  Worst pull-up 1.019, pull-down 1.012.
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
.subckt NAND2_X1 A B Y VPWR VGND VPB VNB
XMNA Y A n_x VNB ${nfet} w=1.05 l=0.15
XMNB n_x B VGND VNB ${nfet} w=1.05 l=0.15
XMPA Y A VPWR VPB ${pfet} w=1.2 l=0.15
XMPB Y B VPWR VPB ${pfet} w=1.2 l=0.15
.ends NAND2_X1
