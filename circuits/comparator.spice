* comparator.spice
* ------------------------------------------------------------------------------
* comparator    Clocked comparator with an input swap
* ------------------------------------------------------------------------------

.subckt comparator inp inn swap ck q vdd vss

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------

XM1   swapb  swap   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2   swapb  swap   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* straight while swap is low
XM3   gatep  swapb  inp    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4   gatep  swap   inp    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ carries alone near vdd, wide so that the gates settle in half a period
XM5   gaten  swapb  inn    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6   gaten  swap   inn    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* crossed while swap is high
XM7   gatep  swap   inn    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8   gatep  swapb  inn    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XM9   gaten  swap   inp    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10  gaten  swapb  inp    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

XM11  ckb    ck     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: sets the load on the logic clock
XM12  ckb    ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM13  cki    ckb    vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XM14  cki    ckb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* StrongARM stage, evaluates while ck is high
* ------------------------------------------------------------------------------

* NMOS input: at ss, -40 C and 1.71 V a pfet with its gate at vdd - 0.4 V
* carries a few pA, while the nfet pair is well on.
XM15  tail   cki    vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58  $ small: w=4 gave a larger offset
XM16  tail   vdd    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ always on: see below

* XM16 keeps a small current in the tail through the reset phase, so the tail
* stays lower. A floating tail rises towards the inputs and falls at each
* rising edge, and that kick reaches the inputs through the swap gates, whose
* mismatch then sets an offset that does not reverse with the swap. XM16 is
* kept weak, because at w=1 the comparator made wrong decisions at ss, -40 C.

* input pair
XM17  dp     gatep  tail   vss  sky130_fd_pr__nfet_01v8  w=8    l=1    ad=2.320 as=2.320 pd=16.6 ps=16.6 m=2 mult=2  $ 16 um2 each: the largest share of the offset
XM18  dn     gaten  tail   vss  sky130_fd_pr__nfet_01v8  w=8    l=1    ad=2.320 as=2.320 pd=16.6 ps=16.6 m=2 mult=2

* latch, op falls when gatep is the higher input
XM19  op     on     dp     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.6  ad=0.580 as=0.580 pd=4.58 ps=4.58 m=2 mult=2  $ long: the next largest share of the offset
XM20  on     op     dn     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.6  ad=0.580 as=0.580 pd=4.58 ps=4.58 m=2 mult=2
XM21  op     on     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.3  ad=0.290 as=0.290 pd=2.58 ps=2.58 m=2 mult=2
XM22  on     op     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.3  ad=0.290 as=0.290 pd=2.58 ps=2.58 m=2 mult=2

* reset to vdd while ck is low
XM23  dp     cki    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.3  ad=0.487 as=0.487 pd=3.94 ps=3.94  $ long: w=0.84 l=0.15 gave a larger offset
XM24  dn     cki    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.3  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM25  op     cki    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.3  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM26  on     cki    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.3  ad=0.487 as=0.487 pd=3.94 ps=3.94

* ------------------------------------------------------------------------------
* Set-reset latch and output
* ------------------------------------------------------------------------------

XM27  set    op     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ equal loads on op and on
XM28  set    op     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM29  clear  on     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM30  clear  on     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold = nor(clear, holdb), holdb = nor(set, hold), so both hold in reset
XM31  hold   clear  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM32  hold   holdb  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM33  hold   holdb  mid1   vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM34  mid1   clear  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM35  holdb  set    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM36  holdb  hold   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM37  holdb  hold   mid2   vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM38  mid2   set    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

XM39  q      holdb  vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ drives a logic input and its wire
XM40  q      holdb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

.ends comparator
