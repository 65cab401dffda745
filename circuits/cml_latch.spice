* cml_latch.spice
* ------------------------------------------------------------------------------
* cml_latch    CML D latch, transparent while ckp is high
* ------------------------------------------------------------------------------

.subckt cml_latch dp dn ckp ckn qp qn vbn vdd vss

* loads
XRLP vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=6 mult=6                             $ six 4 kohm units for six tail units
XRLN vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=6 mult=6

* track pair
XM1  qn   dp  track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.3  as=0.3  pd=2.3 ps=2.3   $ steers fully on the D swing
XM2  qp   dn  track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.3  as=0.3  pd=2.3 ps=2.3

* hold pair
XM3  qn   qp  hold  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.3  as=0.3  pd=2.3 ps=2.3   $ as wide as the track pair: full swing in hold
XM4  qp   qn  hold  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.3  as=0.3  pd=2.3 ps=2.3

* clock pair
* The tail dips at the clock crossing, where each side carries half of it. At
* 2 um per unit it left saturation there at ss, 1.8 V, 105 C and low resistors.
XM5  track ckp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=6 mult=6 ad=0.45 as=0.45 pd=3.3 ps=3.3   $ 3 um: tail room at the crossing, replicated in bias_gen
XM6  hold  ckn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=6 mult=6 ad=0.45 as=0.45 pd=3.3 ps=3.3

* tail
XM7  tail vbn vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ six units
.ends cml_latch
