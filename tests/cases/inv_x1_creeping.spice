* elasticdelay test case: an INV X1 made to creep (tests/test_runner.py).
* The inverter of src/elasticdelay/cells/inv_x1.spice (std devices) with a 1 mV pulse
* train of 4 fs period in series with its output.  ngspice lands a time point on every
* corner of every pulse, so the transient takes far more than the count of points its
* end and largest step allow, and reaches the deck's count limit.  (A 100 THz sine
* source in its place did not: ngspice stepped over it at the deck's step.)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMN Yi A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Yi A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
VRIPPLE Y Yi pulse(0 1m 0 1e-15 1e-15 1e-15 4e-15)
.ends INV_X1
