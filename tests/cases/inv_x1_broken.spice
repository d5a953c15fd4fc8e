* a deliberately broken INV X1 netlist for the runner's failure test: the pfet names
* a model the kit does not have
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_nomodel w=1.0 l=0.15
.ends INV_X1
