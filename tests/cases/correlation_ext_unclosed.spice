* elasticdelay test case: correlation_ext_ok.spice without its .ends line.
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.2 ps=2.4 w=0.8 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.7 as=0.07 ps=0.9 w=0.5 l=0.15
C0 Y VGND 0.1f
C1 A Y 0.05f
