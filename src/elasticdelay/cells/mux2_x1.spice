* elasticdelay cell netlist: MUX2 X1 (transmission-gate multiplexer)
* Y = S ? A1 : A0, Liberty function (A0 & !S) | (A1 & S).  Every input pin sees only
* transistor gates, and Y is driven by an inverter, never by a pass device:
*   input inverters  A0 -> a0b, A1 -> a1b, S -> sb (S's complement), each nfet
*                    W=0.42 L=0.15, pfet W=1.5 L=0.15;
*   transmission gate 0 (a0b - m, on while S = 0): nfet XMN0 gated by sb, pfet XMP0
*                    gated by S; transmission gate 1 (a1b - m, on while S = 1): nfet
*                    XMN1 gated by S, pfet XMP1 gated by sb; each nfet W=0.42, each
*                    pfet W=1.0, L=0.15;
*   output inverter  m -> Y, nfet W=0.65, pfet W=1.0 L=0.15: INV X1's sizes.
* (Model units: the kit's library sets .option scale=1.0u, so w and l are written in um.)
* So A0 and A1 reach Y through two inversions (positive unate) and S through the gates
* of XMP0, XMN1 and its inverter: positive unate with A0 = 0, A1 = 1, negative unate
* with A0 = 1, A1 = 0.  An NLDM table can describe this cell: its output strength does
* not depend on what drives A0 or A1.
* Why these sizes: the output inverter is INV X1, so that the cell drives a load as
* INV X1 does.  Y falls when m rises, and m rises through an input inverter's pfet and
* a transmission gate; the slower m rises, the more Y's falling delay grows with the
* load.  The input inverters' pfets and the gates' pfets were widened (a sweep of
* input pfet 0.65-2.0, gate pfet 0.65-1.5, nfets 0.42-0.65) until the falling delay's
* slope over the load came within 6% of INV X1's in std (1.145 at 0.65/0.65, 1.053 at
* 1.5/1.0, 1.041 at 2.0/1.5, where S's input capacitance grows); the nfets stay at
* 0.42 um, the narrowest of the sweep.
* Sizes per threshold flavour, W/L in um (the lines below are std's; a flavour renders
* every ${pfet} line with its pfet length pl and the width times its factor pk,
* elasticdelay.cells.FLAVOURS):
*   device                      std (nfet_01v8, pfet_01v8)  lvt (nfet_01v8_lvt, pfet_01v8_lvt)  hvt (nfet_01v8, pfet_01v8_hvt)
*   XMNA0, XMNA1, XMNS          0.42/0.15                   0.42/0.15                           0.42/0.15
*   XMPA0, XMPA1, XMPS          1.5/0.15                    1.59/0.35                           1.5/0.15
*   XMN0, XMN1                  0.42/0.15                   0.42/0.15                           0.42/0.15
*   XMP0, XMP1                  1.0/0.15                    1.06/0.35                           1.0/0.15
*   XMNY                        0.65/0.15                   0.65/0.15                           0.65/0.15
*   XMPY                        1.0/0.15                    1.06/0.35                           1.0/0.15
* Why per flavour: the std sizes with the flavour's devices, the lvt pfets at
* L = 0.35 and 1.06 times the std width (inv_x1.spice gives why).
* Measured drive against INV X1 of the same flavour: the slope of the 50%-50% delay
* over the load (10 to 20 fF), rising Y, falling Y, worst over the six arc-states:
*   std 1.004, 1.056;  lvt 1.011, 1.181;  hvt 1.001, 1.074.
* (lvt's falling slope is the furthest: its output nfet is the fast lvt device, while m
* rises through L = 0.35 pfets.)  The delay itself holds three stages: delay / INV
* X1's into 10 fF (rising Y, falling Y):
*   std: A0 (S=0 A1=0) 1.689, 1.915; A0 (S=0 A1=1) 1.689, 1.916; A1 (S=1 A0=0) 1.677,
*        1.937; A1 (S=1 A0=1) 1.677, 1.938; S (A0=0 A1=1) 1.498, 1.790; S (A0=1 A1=0)
*        1.641, 2.005.
*   lvt: A0 1.842, 2.426 (both states); A1 1.825, 2.455 (both); S (A0=0 A1=1) 1.559,
*        2.268; S (A0=1 A1=0) 1.829, 2.486.
*   hvt: A0 1.528-1.529, 2.193; A1 1.518, 2.223 (both); S (A0=0 A1=1) 1.370, 2.037;
*        S (A0=1 A1=0) 1.578, 2.126.
* Deck (under /tmp, not kept): .lib combined/sky130.lib.spice tt, .temp 25, VDD 1.8 V,
* every arc-state an instance of its own with a linear input ramp of 100 ps rail to rail,
* the other inputs tied to the rails, 10 fF and 20 fF on Y; tran 0.5p 4.2n, .options
* method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7; .meas trig v(in)=0.9 V, targ
* v(Y)=0.9 V, ngspice-45, the netlist rendered in each flavour by Cell.render
* (2026-12-18).  INV X1 there: std 86.4 ps rising, 60.5 falling; lvt 86.7, 54.5; hvt
* 111.8, 60.5.  tests/test_cells.py repeats the check in every flavour (drive slope
* within 25% of INV X1's).
* The device names are parameters of this netlist: ${nfet} and ${pfet} are filled in
* per threshold flavour (std: nfet_01v8/pfet_01v8; lvt; hvt).
.subckt MUX2_X1 A0 A1 S Y VPWR VGND VPB VNB
XMNA0 a0b A0 VGND VNB ${nfet} w=0.42 l=0.15
XMPA0 a0b A0 VPWR VPB ${pfet} w=1.5 l=0.15
XMNA1 a1b A1 VGND VNB ${nfet} w=0.42 l=0.15
XMPA1 a1b A1 VPWR VPB ${pfet} w=1.5 l=0.15
XMNS sb S VGND VNB ${nfet} w=0.42 l=0.15
XMPS sb S VPWR VPB ${pfet} w=1.5 l=0.15
XMN0 a0b sb m VNB ${nfet} w=0.42 l=0.15
XMP0 m S a0b VPB ${pfet} w=1.0 l=0.15
XMN1 a1b S m VNB ${nfet} w=0.42 l=0.15
XMP1 m sb a1b VPB ${pfet} w=1.0 l=0.15
XMNY Y m VGND VNB ${nfet} w=0.65 l=0.15
XMPY Y m VPWR VPB ${pfet} w=1.0 l=0.15
.ends MUX2_X1
