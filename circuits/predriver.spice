* predriver.spice
* ------------------------------------------------------------------------------
* predriver    Two-stage CML predriver for one driver steering pair
* ------------------------------------------------------------------------------

* Scale the cell with size (pre 4, main 2, post 2), never with an instance m. An
* instance m makes ngspice drop the m of every device inside the cell.
*
* The input pair stops at two units, so the pre selector's 400 ohm load carries
* the same gate as main's and post's and the pre tap is not held back by it. At
* size 4 the pair runs at twice the current density.
*
* The output high level is vdd, not shifted down. The driver pairs need their gates
* as high as possible to keep their tails saturated at the lowest pad level, and
* about 0.95 V of swing holds the off side well below threshold.
*
* The selector's D swing leaves the input stage's off side conducting, so its
* rising output relaxes for over 100 ps. The output stage sees the full swing, shuts
* its off side and settles to vdd within about 30 ps, so the driver's common sources
* stop drawing charge from the pads late in the UI.

.subckt predriver ip in op on vbn vdd vss size=1

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

XR1P  vdd     firstn  vss     sky130_fd_pr__res_high_po  w=1.41  l=4                                                   m={size} mult={size}        $ 1.2 kohm, about 0.95 V of swing
XR1N  vdd     firstp  vss     sky130_fd_pr__res_high_po  w=1.41  l=4                                                   m={size} mult={size}
XM1A  firstn  ip      tail1   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74  m={min(size,2)} mult={min(size,2)}  $ at most two units: every selector sees the same gate
XM1B  firstp  in      tail1   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15  nf=4  ad=1.74  as=2.61  pd=13.16  ps=19.74  m={min(size,2)} mult={min(size,2)}
XT1   tail1   vbn     vss     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5         ad=1.16  as=1.16  pd=8.58   ps=8.58   m={8*size} mult={8*size}    $ eight vbn_cml units a size step

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XR2P  vdd     on      vss     sky130_fd_pr__res_high_po  w=1.41  l=4                                                   m={2*size} mult={2*size}    $ twice the input stage: faster rise, same swing
XR2N  vdd     op      vss     sky130_fd_pr__res_high_po  w=1.41  l=4                                                   m={2*size} mult={2*size}
XM2A  on      firstp  tail2   vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16   m={2*size} mult={2*size}    $ narrow: full input swing, light load on the input stage
XM2B  op      firstn  tail2   vss  sky130_fd_pr__nfet_01v8  w=4   l=0.15  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16   m={2*size} mult={2*size}
XT2   tail2   vbn     vss     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5         ad=1.16  as=1.16  pd=8.58   ps=8.58   m={16*size} mult={16*size}

.ends predriver
