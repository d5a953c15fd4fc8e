* elasticdelay test case: correlation_ext_ok.spice written with metre-valued
* sizes, which are wrong under the model library's .option scale=1.0u.
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.2 ps=2.4 w=0.8e-6 l=0.15e-6
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.7 as=0.07 ps=0.9 w=0.5e-6 l=0.15e-6
C0 Y VGND 0.1f
C1 A Y 0.05f
.ends
