magic
tech sky130A
<< garbled >>
rect 1 2
this is not a layout
