* predriver.spice
* ------------------------------------------------------------------------------
* predriver    CML predriver for one driver steering pair
* ------------------------------------------------------------------------------

* Scale the cell with size (pre 4, main 2, post 2), never with an instance m. An
* instance m makes ngspice drop the m of every device inside the cell.
*
* The output high level is vdd, not shifted down. The driver pairs need their gates
* as high as possible to keep their tails saturated at the lowest pad level, and
* 0.85 V of swing holds the off side well below threshold.

.subckt predriver ip in op on vbn vdd vss size=1

* loads
XRP  vdd   on   vss   sky130_fd_pr__res_high_po  w=1.41  l=4                                                   m={size}    $ 1.2 kohm, 0.85 V of swing
XRN  vdd   op   vss   sky130_fd_pr__res_high_po  w=1.41  l=4                                                   m={size}

* input pair
XMA  on    ip   tail  vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74  m={size}    $ wide: tail node stays above the unit's knee
XMB  op    in   tail  vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74  m={size}

* tail
XT   tail  vbn  vss   vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5         ad=1.16  as=1.16  pd=8.58   ps=8.58   m={8*size}  $ eight vbn_cml units a size step

.ends predriver
