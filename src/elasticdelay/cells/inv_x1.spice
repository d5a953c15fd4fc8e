* elasticdelay cell netlist: INV X1
* Y = !A.  nfet W=0.65 L=0.15, pfet W=1.0 L=0.15 (model units: the kit's library
* sets .option scale=1.0u, so w and l are written in um).
* The device names are parameters of this netlist: ${nfet} and ${pfet} are filled in
* per threshold flavour (std: nfet_01v8/pfet_01v8; lvt; hvt).
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB ${nfet} w=0.65 l=0.15
XMP Y A VPWR VPB ${pfet} w=1.0 l=0.15
.ends INV_X1
