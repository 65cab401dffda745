* bias_gen.spice
* ------------------------------------------------------------------------------
* bias_gen    CML and driver tail bias from the reference
* ------------------------------------------------------------------------------

.subckt bias_gen ibias vbn_cml vbn_drv vdd vss

* ------------------------------------------------------------------------------
* Driver line
* ------------------------------------------------------------------------------

XR1  ibias   vbn_drv vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=4 mult=4                             $ isolates the reference pin from the line
XM1  vbn_drv vbn_drv vss vss sky130_fd_pr__nfet_01v8 w=1.645 l=0.5 ad=0.477 as=0.477 pd=3.87 ps=3.87   $ a w=4 l=0.5 unit then carries 2.58 times the reference

* ------------------------------------------------------------------------------
* Swing reference
* ------------------------------------------------------------------------------

* Eight equal segments give the clock high level one segment below vdd and the
* swing reference two below (0.225 V and 0.45 V at 1.8 V). The swing is a fixed
* fraction of vdd, 0.43 V at 1.71 V and 0.47 V at 1.89 V, because the chip has
* no other voltage reference. The loop divides it by the replica load.
*
* A loaded latch settles about 7 % below the replica at ss and 105 C, so the
* reference is a quarter of vdd. Two ninths left 0.367 V there.
XR2  vdd   top   vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR3  top   ref   vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR4  ref   div1  vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR5  div1  div2  vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR6  div2  div3  vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR7  div3  div4  vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR8  div4  div5  vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR9  div5  vss   vss sky130_fd_pr__res_high_po w=0.69 l=7.38

* ------------------------------------------------------------------------------
* Replica of one CML unit, on side
* ------------------------------------------------------------------------------

XR11 vdd   rep   vss sky130_fd_pr__res_high_po w=0.69 l=7.38                                            $ one 4 kohm load unit
XM3  rep   vdd   rsrc  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ data device of one unit
XM4  rsrc  top   rtail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ clock device of one unit at the clock high level, 3 um as in the cells
XM5  rtail vbn_cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ unit tail

* ------------------------------------------------------------------------------
* Error amplifier and output
* ------------------------------------------------------------------------------

* amplifier, replica node on the output side
XM6  mirror  mirror  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ lvt: mirror node stays above the input pair
XM7  ctl     mirror  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM8  mirror  ref     common vss sky130_fd_pr__nfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ long: amplifier gain
XM9  ctl     rep     common vss sky130_fd_pr__nfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM10 common  vbn_drv vss    vss sky130_fd_pr__nfet_01v8     w=1.645 l=0.5 ad=0.477 as=0.477 pd=3.87 ps=3.87   $ one reference current

* output into a diode of four units
* The line needs the least gate drive at ff, 1.71 V and 105 C. XM11 is kept
* narrow so that the amplifier output stays below the top of its range there.
* At 240 um the loop ran out of range and held the replica 64 mV over its target.
XM11 vbn_cml ctl     vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=15 mult=15 ad=0.6 as=0.6 pd=4.3 ps=4.3     $ 60 um: the line near 1 V keeps it saturated
XM12 vbn_cml vbn_cml vss    vss sky130_fd_pr__nfet_01v8     w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four units: low line impedance, line pole above the loop
XC1  ctl     vdd     sky130_fd_pr__cap_mim_m3_1 w=36 l=36                                             $ dominant pole: 45 degrees or more with up to 3 pF on the line
.ends bias_gen
