* mult_garbled.spice
* ------------------------------------------------------------------------------
* mult_garbled    A netlist the mult check must refuse
* ------------------------------------------------------------------------------

.subckt mult_garbled d g s b
XHALF   d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m= mult=4
.ends mult_garbled
