* cml_mux2.spice
* ------------------------------------------------------------------------------
* cml_mux2    Half-rate CML 2:1 selector
* ------------------------------------------------------------------------------

.subckt cml_mux2 ap an bp bn ckp ckn yp yn vbn vdd vss

* loads
XRLP vdd yp vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=10 mult=10                          $ ten 4 kohm units for ten tail units
XRLN vdd yn vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=10 mult=10

* a pair
XM1  yn   ap  sela vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=10 mult=10 ad=0.3  as=0.3  pd=2.3 ps=2.3   $ as the latch track pair
XM2  yp   an  sela vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=10 mult=10 ad=0.3  as=0.3  pd=2.3 ps=2.3

* b pair
XM3  yn   bp  selb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=10 mult=10 ad=0.3  as=0.3  pd=2.3 ps=2.3   $ as the a pair
XM4  yp   bn  selb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=10 mult=10 ad=0.3  as=0.3  pd=2.3 ps=2.3

* clock pair
XM5  sela ckp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=10 mult=10 ad=0.45 as=0.45 pd=3.3 ps=3.3   $ 3 um per unit as a latch clock pair, so the replica holds
XM6  selb ckn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=10 mult=10 ad=0.45 as=0.45 pd=3.3 ps=3.3

* tail
XM7  tail vbn vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ten units, for 60 fF of load at 4 Gb/s
.ends cml_mux2
