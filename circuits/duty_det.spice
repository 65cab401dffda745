* duty_det.spice
* ------------------------------------------------------------------------------
* duty_det    Two-pole RC duty detector at the selector clock inputs
* ------------------------------------------------------------------------------

.subckt duty_det ckp ckn detp detn vdd vss

* The clock's own mean, about vdd - 0.4 V after the level-shifted buffers,
* already lies inside the comparator's input range, so the detector has no
* path to either supply and its output is exactly the mean of each side.

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------

XR1P ckp  midp vss sky130_fd_pr__res_high_po w=0.69 l=9.5 m=1 mult=1    $ 5 kohm: small load on the clock against the selector inputs
XR1N ckn  midn vss sky130_fd_pr__res_high_po w=0.69 l=9.5 m=1 mult=1
XC1P midp vss  sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.17 pF MIM: linear, and no bias or clock level moves it
XC1N midn vss  sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ------------------------------------------------------------------------------
* Second section
* ------------------------------------------------------------------------------

XR2P midp detp vss sky130_fd_pr__res_high_po w=0.69 l=20 m=1 mult=1     $ 10 kohm: the source the comparator was characterised from
XR2N midn detn vss sky130_fd_pr__res_high_po w=0.69 l=20 m=1 mult=1
XC2P detp vss  sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2   $ 0.6 pF: holds the comparator's kick small
XC2N detn vss  sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ends duty_det
