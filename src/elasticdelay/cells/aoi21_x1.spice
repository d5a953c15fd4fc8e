* elasticdelay cell netlist: AOI21 X1
* Y = !((A1 & A2) | B1).  Pull-down: nfets A1 and A2 in series (Y - A1 - n_x - A2 -
* VGND), each W=1.5 L=0.15, beside nfet B1 (Y - VGND) W=0.75 L=0.15; pull-up: pfets
* A1 and A2 in parallel (VPWR - n_p), each W=3.4 L=0.15, in series with pfet B1
* (n_p - Y) W=2.8 L=0.15 (model units: the kit's library sets .option scale=1.0u, so
* w and l are written in um).
* Why: the slowest paths are A2's (A2 is next to VGND in the nfet stack, and its
* pull-up also charges n_x through A1); the four widths were chosen from a sweep
* (A nfets 1.05-1.5, B1 nfet 0.7-0.8, A pfets 2.2-3.8, B1 pfet 2.2-3.1) as a set
* whose worst pull-up and worst pull-down are both within 5% of INV X1's.
* Sizes per threshold flavour, W/L in um (the lines below are std's; a flavour renders
* every ${pfet} line with its pfet length pl and the width times its factor pk,
* elasticdelay.cells.FLAVOURS):
*   device       std (nfet_01v8, pfet_01v8)  lvt (nfet_01v8_lvt, pfet_01v8_lvt)  hvt (nfet_01v8, pfet_01v8_hvt)
*   XMNA1, XMNA2 1.5/0.15                    1.5/0.15                            1.5/0.15
*   XMNB1        0.75/0.15                   0.75/0.15                           0.75/0.15
*   XMPA1, XMPA2 3.4/0.15                    3.6/0.35                            3.4/0.15
*   XMPB1        2.8/0.15                    2.97/0.35                           2.8/0.15
* Why per flavour: the std sizes with the flavour's devices, the lvt pfets at
* L = 0.35 and 1.06 times the std width (inv_x1.spice gives why).  In lvt the falling
* Y through A1 or A2 is the slowest edge (1.168): the pfets that stay on carry L = 0.35
* channels (2.5 times the gate area of std's) on Y and n_p, which the nfets discharge.
* Measured delay / INV X1's of the same flavour (rising Y, falling Y):
*   std: A1 (A2=1 B1=0) 0.934, 1.000; A2 (A1=1 B1=0) 1.044, 1.021; B1 (A1=0 A2=0)
*        0.682, 0.998; B1 (A1=0 A2=1) 0.788, 1.007; B1 (A1=1 A2=0) 0.907, 1.014.
*        Worst pull-up 1.044, worst pull-down 1.021.
*   lvt: A1 (A2=1 B1=0) 0.966, 1.168; A2 (A1=1 B1=0) 1.065, 1.163; B1 (A1=0 A2=0)
*        0.655, 1.067; B1 (A1=0 A2=1) 0.756, 1.091; B1 (A1=1 A2=0) 0.860, 1.112.
*        Worst pull-up 1.065, worst pull-down 1.168.
*   hvt: A1 (A2=1 B1=0) 0.927, 0.991; A2 (A1=1 B1=0) 1.040, 1.011; B1 (A1=0 A2=0)
*        0.671, 1.002; B1 (A1=0 A2=1) 0.788, 1.010; B1 (A1=1 A2=0) 0.911, 1.018.
*        Worst pull-up 1.040, worst pull-down 1.018.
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
.subckt AOI21_X1 A1 A2 B1 Y VPWR VGND VPB VNB
XMNA1 Y A1 n_x VNB ${nfet} w=1.5 l=0.15
XMNA2 n_x A2 VGND VNB ${nfet} w=1.5 l=0.15
XMNB1 Y B1 VGND VNB ${nfet} w=0.75 l=0.15
XMPA1 n_p A1 VPWR VPB ${pfet} w=3.4 l=0.15
XMPA2 n_p A2 VPWR VPB ${pfet} w=3.4 l=0.15
XMPB1 Y B1 n_p VPB ${pfet} w=2.8 l=0.15
.ends AOI21_X1
