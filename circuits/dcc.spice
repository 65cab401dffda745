* dcc.spice
* ------------------------------------------------------------------------------
* dcc    CML clock buffer with a current-steered duty offset
* ------------------------------------------------------------------------------

.subckt dcc ip in op on code7 code6 code5 code4 code3 code2 code1 code0 vbn vdd vss

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------

* Four units into 1 kohm leave the output slow on purpose, so that a small
* offset moves the crossing far. The next buffer squares the clock again.

* level shift and loads
XRC  vdd top vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=16 mult=16   $ carries the buffer and the whole offset current
XRLP top op  vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=4 mult=4   $ 1 kohm at four units: a quarter of vdd, slow edges
XRLN top on  vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=4 mult=4

* input pair
XM1  on ip tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.3 as=0.3 pd=2.3 ps=2.3   $ 2 um per unit, as a clock buffer
XM2  op in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.3 as=0.3 pd=2.3 ps=2.3

* tail
XM3  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four units

* ------------------------------------------------------------------------------
* Offset DAC bias
* ------------------------------------------------------------------------------

XM4  pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ one unit, tracks the load resistor
XM5  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.3 as=0.3 pd=2.3 ps=2.3   $ lvt: room for the unit below it
XM6  nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ one eighth of a unit
XM7  nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=24 mult=24 ad=0.075 as=0.075 pd=0.8 ps=0.8   $ 24 cells: 0.62 uA a cell, about 0.14 % of duty a code at tt

* ------------------------------------------------------------------------------
* Offset DAC
* ------------------------------------------------------------------------------

* A set bit steers its cells into on, a clear bit into op. The fixed cell
* always goes to op, so code 128 gives exactly zero offset.

* code complements
XI7N code7b code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: static code
XI7P code7b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI6N code6b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI6P code6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI5N code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5P code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI4N code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3N code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI0N code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* code line hold
* The outputs couple into the switch gates, and a moving gate line drags the
* cell nodes with it. Without a hold capacitor the step from code 191 to 192
* fell to a tenth of a code, so every line carries 0.5 pF.
XD7  vss code7  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 0.5 pF, full while the line is high
XD7B vss code7b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD6  vss code6  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD6B vss code6b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD5  vss code5  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD5B vss code5b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4  vss code4  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4B vss code4b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3  vss code3  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD3B vss code3b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2  vss code2  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2B vss code2b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1  vss code1  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1B vss code1b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD0  vss code0  vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD0B vss code0b vss vss sky130_fd_pr__nfet_01v8 w=5 l=6 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current cells, binary weighted
XC7  cell7 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=128 mult=128 ad=0.075 as=0.075 pd=0.8 ps=0.8   $ long: flat current against drain voltage
XC6  cell6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.075 as=0.075 pd=0.8 ps=0.8
XC5  cell5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=32 mult=32 ad=0.075 as=0.075 pd=0.8 ps=0.8
XC4  cell4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=16 mult=16 ad=0.075 as=0.075 pd=0.8 ps=0.8
XC3  cell3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=8 mult=8 ad=0.075 as=0.075 pd=0.8 ps=0.8
XC2  cell2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=4 mult=4 ad=0.075 as=0.075 pd=0.8 ps=0.8
XC1  cell1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=2 mult=2 ad=0.075 as=0.075 pd=0.8 ps=0.8
XC0  cell0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCF  cellf nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering switches, one per cell so every cell sees the same drain voltage
XS7N on code7  cell7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS7P op code7b cell7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS6N on code6  cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS6P op code6b cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS5N on code5  cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS5P op code5b cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS4N on code4  cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS4P op code4b cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS3N on code3  cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS3P op code3b cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS2N on code2  cell2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS2P op code2b cell2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS1N on code1  cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS1P op code1b cell1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.063 as=0.063 pd=0.72 ps=0.72
XS0N on code0  cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0P op code0b cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSF  op vdd    cellf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSFD on vss    cellf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ off, balances the drain load
.ends dcc
