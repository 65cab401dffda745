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

* The swap gates conduct only in a window of the reset, from 0.7 to 1.4 ns
* after ck falls until ck rises. The pair's gates hold the kick of the
* evaluation until the reset has equalised both sides, so it does not flow
* into the source. Opened at the falling edge of ck, they left about 0.2 mV of
* the last decision at the pins through 10 kohm and 0.5 pF at ss, -40 C.

* straight while swap is low, in the window
XM3   gatep  straight   inp    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4   gatep  straightb  inp    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58  $ carries alone near vdd, wide so that the gates settle in half a period
XM5   gaten  straight   inn    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6   gaten  straightb  inn    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* crossed while swap is high, in the window
XM7   gatep  crossed    inn    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8   gatep  crossedb   inn    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XM9   gaten  crossed    inp    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10  gaten  crossedb   inp    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* straightb = nand(ckb, late, swapb), crossedb = nand(ckb, late, swap)
XM41  straightb  ckb    mid3   vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10  $ stack of three at three times the minimum: pulls down as one minimum nfet
XM42  mid3       swapb  mid5   vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XM59  mid5       late   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XM43  straightb  ckb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ wide: closes the swap gates 75 ps ahead of cki at ff
XM44  straightb  swapb  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic only: drives two gate lines
XM60  straightb  late   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM45  straight   straightb vss vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: two small nfet gates
XM46  straight   straightb vdd vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM47  crossedb   ckb    mid4   vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XM48  mid4       swap   mid6   vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XM61  mid6       late   vss    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XM49  crossedb   ckb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM50  crossedb   swap   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM62  crossedb   late   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM51  crossed    crossedb vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM52  crossed    crossedb vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

XM11  ckb    ck     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: sets the load on the logic clock
XM12  ckb    ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* two more inversions ahead of cki, so the swap gates open before the tail
* turns on
XM53  ckc    ckb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: delay only
XM54  ckc    ckb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM55  ckd    ckc    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM56  ckd    ckc    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM13  cki    ckd    vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XM14  cki    ckd    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* window delay: the swap gates open 0.5 to 1.1 ns after cki falls, through
* the slow rise of latec and the slow fall of lated, and late falls soon
* after cki rises
XM63  latec  cki    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: light load on cki
XM64  latec  cki    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ l=1: with XM65, opens the window 1.25 to 1.35 ns after ck falls at ss
XM65  lated  latec  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long: slow fall of lated
XM66  lated  latec  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM67  late   lated  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: sharpens the edge into both nands
XM68  late   lated  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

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

* equalise both sides in reset, so that the last decision leaves no
* difference behind at ss and -40 C, where the reset does not finish
XM57  dp     cki    dn     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ w=1: took dp - dn from 6.7 to 0.4 mV at ss, -40 C
XM58  op     cki    on     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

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
