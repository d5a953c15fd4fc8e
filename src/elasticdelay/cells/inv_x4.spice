* elasticdelay cell netlist: INV X4
* Y = !A.  nfet W=2.6 L=0.15, pfet W=4.0 L=0.15 (model units: the kit's library
* sets .option scale=1.0u, so w and l are written in um): four times INV X1's widths,
* one device each, so that into four times the load it switches as INV X1 does.
* Sizes per threshold flavour, W/L in um (the lines below are std's; a flavour renders
* every ${pfet} line with its pfet length pl and the width times its factor pk,
* elasticdelay.cells.FLAVOURS):
*   device  std (nfet_01v8, pfet_01v8)  lvt (nfet_01v8_lvt, pfet_01v8_lvt)  hvt (nfet_01v8, pfet_01v8_hvt)
*   XMN     2.6/0.15                    2.6/0.15                            2.6/0.15
*   XMP     4.0/0.15                    4.24/0.35                           4.0/0.15
* Why: in every flavour four times that flavour's INV X1 (inv_x1.spice gives why the
* lvt pfet is L = 0.35 and 1.06 times the std width, and why hvt keeps std's sizes).
* Measured delay / INV X1's of the same flavour (INV X4 into 40 fF, INV X1 into
* 10 fF), rising Y, falling Y: std 0.985, 0.929; lvt 0.963, 0.937; hvt 0.981, 0.930.
* Deck (under /tmp, not kept): .lib combined/sky130.lib.spice tt, .temp 25, VDD 1.8 V,
* every arc an instance of its own with a linear input ramp of 100 ps rail to rail
* (60 ps 20-80%), the other inputs tied to the rails, 10 fF on Y (40 fF for INV X4);
* tran 0.5p 4.2n, method=gear; .meas trig v(in)=0.9 V, targ v(Y)=0.9 V (50%-50%), ngspice-45.
* INV X1 there: 86.4 ps rising, 60.5 ps falling.  The lvt and hvt figures: the same
* deck (.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7, as std's run gives
* again to the digits above) with the cells rendered in the flavour (2026-12-18);
* INV X1 there: lvt 86.7 ps rising, 54.5 falling; hvt 111.8, 60.5.
* tests/test_cells.py repeats the check in every flavour with its own deck (bound 25%).
* The device names are parameters of this netlist: ${nfet} and ${pfet} are filled in
* per threshold flavour (std: nfet_01v8/pfet_01v8; lvt; hvt).
.subckt INV_X4 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB ${nfet} w=2.6 l=0.15
XMP Y A VPWR VPB ${pfet} w=4.0 l=0.15
.ends INV_X4
