* elasticdelay test case, written for tests/test_correlation.py: the plain form of
* correlation_ext_ok.spice (no areas, no parasitics; sizes as the kit writes them).
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=800000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u
.ends
