* elasticdelay cell netlist: INV X1
* Y = !A.  nfet W=0.65 L=0.15, pfet W=1.0 L=0.15 (model units: the kit's library
* sets .option scale=1.0u, so w and l are written in um).
* Sizes per threshold flavour, W/L in um (the lines below are std's; a flavour renders
* every ${pfet} line with its pfet length pl and the width times its factor pk,
* elasticdelay.cells.FLAVOURS):
*   device  std (nfet_01v8, pfet_01v8)  lvt (nfet_01v8_lvt, pfet_01v8_lvt)  hvt (nfet_01v8, pfet_01v8_hvt)
*   XMN     0.65/0.15                   0.65/0.15                           0.65/0.15
*   XMP     1.0/0.15                    1.06/0.35                           1.0/0.15
* Why: hvt keeps the std sizes: the flavour's point is the higher pfet threshold at
* the same sizes (the kit's hd cells use pfet_01v8_hvt at L = 0.15).  lvt: the kit's
* pfet_01v8_lvt has no model bin below L = 0.35 um (models_fet.spice: plowvt_model
* lmin = 3.5E-7), so every lvt pfet is L = 0.35 (the shortest binned length), and
* its width is the std width times pk = 1.06, the factor at which the lvt INV X1's
* rising delay into 10 fF at 1.8 V, 25 C equals the std INV X1's (pk swept 1.0-2.4:
* 90.4 ps at 1.00, 86.7 at 1.06, 86.1 at 1.07; std 86.4).  pk was not set to keep
* std's rising/falling ratio (1.428; pk = 1.22 gives 1.426): each width step of an
* L = 0.35 pfet adds 2.3 times the gate area of an L = 0.15 one, and at pk = 1.22 the
* on pfets of NOR2 X1's stack made its falling delay (A, B=0) 1.247 times the lvt
* INV X1's, at the 25% bound of tests/test_cells.py (1.194 at pk = 1.06).
* nfet_01v8_lvt has model bins from L = 0.15 um, so the nfets keep their sizes.
* Measured 50%-50% delays into 10 fF (rising Y, falling Y), deck below:
*   1.8 V, 25 C:   std 86.4, 60.5 ps; lvt 86.7, 54.5 ps; hvt 111.8, 60.5 ps.
*   0.9 V, -30 C:  std 1607.5, 377.7 ps; lvt 265.5, 168.3 ps; hvt 18503, 376.5 ps
*   (input falling at 6.2 ns, run to 60.2 ns).
* Deck (under /tmp, not kept): .lib combined/sky130.lib.spice tt, .temp 25 (-30),
* VDD 1.8 V (0.9 V), a linear input ramp of 100 ps rail to rail (60 ps 20-80%), 10 fF
* on Y; tran 0.5p 4.2n, .options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7;
* .meas trig v(in)=Vdd/2, targ v(Y)=Vdd/2 (50%-50%), ngspice-45, the netlist rendered
* in each flavour by Cell.render (2026-12-18).
* The device names are parameters of this netlist: ${nfet} and ${pfet} are filled in
* per threshold flavour (std: nfet_01v8/pfet_01v8; lvt; hvt).
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB ${nfet} w=0.65 l=0.15
XMP Y A VPWR VPB ${pfet} w=1.0 l=0.15
.ends INV_X1
