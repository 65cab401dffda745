* cells.spice
* ------------------------------------------------------------------------------
* cells.spice    Cells of the reference deck, as signoff wrote them
* ------------------------------------------------------------------------------

* Frozen at commit ab6a9a0 and never edited. CI times this deck in every
* run, and 23 times its CPU seconds (R) is L, the unit of the CPU budget.
* A change here would move L and every share measured in it.

* bias_gen
.subckt bias_gen ibias vbn_cml vbn_drv vdd vss
XR1 ibias vbn_drv vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=4
XM1 vbn_drv vbn_drv vss vss sky130_fd_pr__nfet_01v8 w=1.645 l=0.5 ad=0.477 as=0.477 pd=3.87 ps=3.87
XR2 vdd top vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR3 top ref vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR4 ref div1 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR5 div1 div2 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR6 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR7 div3 div4 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR8 div4 div5 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR9 div5 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XR11 vdd rep vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XM3 rep vdd rsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 rsrc top rtail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 rtail vbn_cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM7 ctl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM8 mirror ref common vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM9 ctl rep common vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM10 common vbn_drv vss vss sky130_fd_pr__nfet_01v8 w=1.645 l=0.5 ad=0.477 as=0.477 pd=3.87 ps=3.87
XM11 vbn_cml ctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=15 ad=0.6 as=0.6 pd=4.3 ps=4.3
XM12 vbn_cml vbn_cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 ctl vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends bias_gen

* cmos2cml
.subckt cmos2cml a yp yn vbn vdd vss
XM1 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3 mid ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 mid ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 gatep mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 gatep mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM7 pass vdd ab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 pass vss ab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM9 gaten pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 gaten pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM11 yn gaten common vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XM12 yp gatep common vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XM13 common vdd tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM14 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.160 as=1.160 pd=8.58 ps=8.58 m=2
XR1 vdd yp vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=2
XR2 vdd yn vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=2
.ends cmos2cml

* cml_latch
.subckt cml_latch dp dn ckp ckn qp qn vbn vdd vss
XRLP vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=6
XRLN vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=7.38 m=6
XM1 qn dp track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 ad=0.3 as=0.3 pd=2.3 ps=2.3
XM2 qp dn track vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 ad=0.3 as=0.3 pd=2.3 ps=2.3
XM3 qn qp hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 ad=0.3 as=0.3 pd=2.3 ps=2.3
XM4 qp qn hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 ad=0.3 as=0.3 pd=2.3 ps=2.3
XM5 track ckp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=6 ad=0.45 as=0.45 pd=3.3 ps=3.3
XM6 hold ckn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=6 ad=0.45 as=0.45 pd=3.3 ps=3.3
XM7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cml_latch

* cmos_mux2
.subckt cmos_mux2 d0 d1 ck ckb q vdd vss
XM1 d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM3 d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 hold0 ckb d0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 hold0 ck d0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 keep0 hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 keep0 hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM9 hold0 ck kn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 kn0 keep0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11 hold0 ckb kp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 kp0 keep0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13 hold1 ckb d1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14 hold1 ck d1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM15 keep1 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 keep1 hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM17 hold1 ck kn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 kn1 keep1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM19 hold1 ckb kp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 kp1 keep1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 late1 ck keep1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM22 late1 ckb keep1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM23 lateb1 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24 lateb1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM25 late1 ckb kn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM26 kn2 lateb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM27 late1 ck kp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM28 kp2 lateb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM29 sel ck sn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM30 sn0 keep0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM31 sel ckb sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM32 sp0 keep0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM33 sel ckb sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM34 sn1 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM35 sel ck sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM36 sp1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM37 q sel vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM38 q sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
.ends cmos_mux2

* cmos_clksplit
.subckt cmos_clksplit ck ckt ckc vdd vss mid=2 out=6
XM1 wb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 wb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XM3 ta wb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 ta wb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM5 tb ta vss vss sky130_fd_pr__nfet_01v8 w={mid} l=0.15 ad={0.29*mid} as={0.29*mid} pd={2*mid+0.58} ps={2*mid+0.58}
XM6 tb ta vdd vdd sky130_fd_pr__pfet_01v8 w={2*mid} l=0.15 ad={0.58*mid} as={0.58*mid} pd={4*mid+0.58} ps={4*mid+0.58}
XM7 ckt tb vss vss sky130_fd_pr__nfet_01v8 w={out} l=0.15 ad={0.29*out} as={0.29*out} pd={2*out+0.58} ps={2*out+0.58}
XM8 ckt tb vdd vdd sky130_fd_pr__pfet_01v8 w={2*out} l=0.15 ad={0.58*out} as={0.58*out} pd={4*out+0.58} ps={4*out+0.58}
XM9 ca vdd wb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 ca vss wb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XM11 cb ca vss vss sky130_fd_pr__nfet_01v8 w={mid} l=0.15 ad={0.29*mid} as={0.29*mid} pd={2*mid+0.58} ps={2*mid+0.58}
XM12 cb ca vdd vdd sky130_fd_pr__pfet_01v8 w={2*mid} l=0.15 ad={0.58*mid} as={0.58*mid} pd={4*mid+0.58} ps={4*mid+0.58}
XM13 ckc cb vss vss sky130_fd_pr__nfet_01v8 w={out} l=0.15 ad={0.29*out} as={0.29*out} pd={2*out+0.58} ps={2*out+0.58}
XM14 ckc cb vdd vdd sky130_fd_pr__pfet_01v8 w={2*out} l=0.15 ad={0.58*out} as={0.58*out} pd={4*out+0.58} ps={4*out+0.58}
XM15 cb tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 cb tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM17 tb cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 tb cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends cmos_clksplit
