* cmos2cml.spice
* ------------------------------------------------------------------------------
* cmos2cml    CMOS to data-class CML converter
* ------------------------------------------------------------------------------

.subckt cmos2cml a yp yn vbn vdd vss

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------

XM1   ab     a      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: sets the input load
XM2   ab     a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Phase splitter
* ------------------------------------------------------------------------------

* inverting arm
XM3   mid    ab     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4   mid    ab     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5   gatep  mid    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6   gatep  mid    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ fast rise, slow fall: the pair gates cross high

* pass-gate arm
XM7   pass   vdd    ab     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ always on: matches the delay of XM3 and XM4
XM8   pass   vss    ab     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM9   gaten  pass   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10  gaten  pass   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Current-steering pair
* ------------------------------------------------------------------------------

* yp high while a is high
XM11  yn     gaten  common vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ wide: the on side carries the tail with little drop
XM12  yp     gatep  common vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XM13  common vdd    tail   vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ always on: holds the tail near the bias_gen replica tail
XM14  tail   vbn    vss    vss  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.160 as=1.160 pd=8.58 ps=8.58 m=2 mult=2  $ two units of vbn_cml

XR1   vdd    yp     vss  sky130_fd_pr__res_high_po  w=0.69 l=7.38 m=2 mult=2  $ two 4 kohm units: the D swing at two unit currents
XR2   vdd    yn     vss  sky130_fd_pr__res_high_po  w=0.69 l=7.38 m=2 mult=2

.ends cmos2cml
