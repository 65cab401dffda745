* cml_clkbuf.spice
* ------------------------------------------------------------------------------
* cml_clkbuf    CML clock buffer with a shifted output level
* ------------------------------------------------------------------------------

.subckt cml_clkbuf ip in op on vbn vdd vss

* level shift and loads
XRC  vdd top vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=20 mult=20                          $ whole tail through 2 kohm / 10: output high vdd / 8 below vdd
XRLP top op  vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=10 mult=10  $ a quarter of vdd at ten units
XRLN top on  vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=10 mult=10

* input pair
XM1  on   ip  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.3  as=0.3  pd=2.3 ps=2.3   $ kept at 16 um for the stage before, no data device above
XM2  op   in  tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.3  as=0.3  pd=2.3 ps=2.3

* tail
* Ten units drive the 3 um clock pairs of the latches and selectors. At eight
* the clock low level did not settle in the half period at ss and the latches
* lost swing in hold.
XM3  tail vbn vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ten units
.ends cml_clkbuf
