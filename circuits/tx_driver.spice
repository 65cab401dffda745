* tx_driver.spice
* ------------------------------------------------------------------------------
* tx_driver    Three-tap current-mode driver with calibrated loads
* ------------------------------------------------------------------------------

.subckt tx_driver prep pren mainp mainn postp postn pre4 pre3 pre2 pre1 pre0 main4 main3 main2 main1 main0
+ post4 post3 post2 post1 post0 term30 term29 term28 term27 term26 term25 term24 term23 term22
+ term21 term20 term19 term18 term17 term16 term15 term14 term13 term12 term11 term10 term9
+ term8 term7 term6 term5 term4 term3 term2 term1 term0 vbn_drv txp txn vdd vss

* ------------------------------------------------------------------------------
* Local tail bias
* ------------------------------------------------------------------------------

* The vbn_drv unit runs at about 0.6 V of overdrive and needs 0.5 V across it, more than
* the tails get at the lowest pad level. One unit sets 258 uA, which is mirrored onto a
* wider local unit with the same current and about 0.3 V of saturation voltage.
XB1  bias_ref  vbn_drv   vss  vss  sky130_fd_pr__nfet_01v8      w=4   l=0.5        ad=1.16  as=1.16   pd=8.58   ps=8.58       $ the vbn_drv unit
XB2  bias_ref  bias_ref  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=48  l=1    nf=4  ad=6.96  as=10.44  pd=49.16  ps=73.74      $ lvt: leaves 0.8 V across XB1
XB3  vbt       bias_ref  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=50  l=1    nf=4  ad=7.25  as=10.88  pd=51.16  ps=76.74      $ 4 % over XB2: makes up the low drain voltages

* local unit diode, drain held near 0.5 V like the tails it sets
XRbias  vbt  bias_drain  vss    sky130_fd_pr__res_high_po  w=1.41  l=5                $ about 1.4 kohm
XB4  bias_drain  vbt  vss  vss  sky130_fd_pr__nfet_01v8  w=8.5  l=0.3  nf=2  ad=1.232  as=2.465  pd=9.08  ps=18.16      $ tail unit, 258 uA

* ------------------------------------------------------------------------------
* Tail DAC switches
* ------------------------------------------------------------------------------

* Each code bit switches the gates of its tail units between vbt and vss, which costs
* no headroom under the pairs.

* pre code
XIpre4n    pre4_b      pre4     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ minimum inverter
XIpre4p    pre4_b      pre4     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre4n    vbt         pre4     gate_pre4   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ static, minimum size
XGpre4p    vbt         pre4_b   gate_pre4   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre4z    gate_pre4   pre4_b   vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ holds the tails off
XIpre3n    pre3_b      pre3     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre3p    pre3_b      pre3     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre3n    vbt         pre3     gate_pre3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpre3p    vbt         pre3_b   gate_pre3   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre3z    gate_pre3   pre3_b   vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre2n    pre2_b      pre2     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre2p    pre2_b      pre2     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre2n    vbt         pre2     gate_pre2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpre2p    vbt         pre2_b   gate_pre2   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre2z    gate_pre2   pre2_b   vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre1n    pre1_b      pre1     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre1p    pre1_b      pre1     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre1n    vbt         pre1     gate_pre1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpre1p    vbt         pre1_b   gate_pre1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre1z    gate_pre1   pre1_b   vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre0n    pre0_b      pre0     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpre0p    pre0_b      pre0     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre0n    vbt         pre0     gate_pre0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpre0p    vbt         pre0_b   gate_pre0   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpre0z    gate_pre0   pre0_b   vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* main code
XImain4n   main4_b     main4    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain4p   main4_b     main4    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain4n   vbt         main4    gate_main4  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGmain4p   vbt         main4_b  gate_main4  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain4z   gate_main4  main4_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain3n   main3_b     main3    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain3p   main3_b     main3    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain3n   vbt         main3    gate_main3  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGmain3p   vbt         main3_b  gate_main3  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain3z   gate_main3  main3_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain2n   main2_b     main2    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain2p   main2_b     main2    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain2n   vbt         main2    gate_main2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGmain2p   vbt         main2_b  gate_main2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain2z   gate_main2  main2_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain1n   main1_b     main1    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain1p   main1_b     main1    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain1n   vbt         main1    gate_main1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGmain1p   vbt         main1_b  gate_main1  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain1z   gate_main1  main1_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain0n   main0_b     main0    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XImain0p   main0_b     main0    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain0n   vbt         main0    gate_main0  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGmain0p   vbt         main0_b  gate_main0  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGmain0z   gate_main0  main0_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* post code
XIpost4n   post4_b     post4    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost4p   post4_b     post4    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost4n   vbt         post4    gate_post4  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpost4p   vbt         post4_b  gate_post4  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost4z   gate_post4  post4_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost3n   post3_b     post3    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost3p   post3_b     post3    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost3n   vbt         post3    gate_post3  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpost3p   vbt         post3_b  gate_post3  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost3z   gate_post3  post3_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost2n   post2_b     post2    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost2p   post2_b     post2    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost2n   vbt         post2    gate_post2  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpost2p   vbt         post2_b  gate_post2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost2z   gate_post2  post2_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost1n   post1_b     post1    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost1p   post1_b     post1    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost1n   vbt         post1    gate_post1  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpost1p   vbt         post1_b  gate_post1  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost1z   gate_post1  post1_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost0n   post0_b     post0    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIpost0p   post0_b     post0    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost0n   vbt         post0    gate_post0  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XGpost0p   vbt         post0_b  gate_post0  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XGpost0z   gate_post0  post0_b  vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Tail DACs
* ------------------------------------------------------------------------------

* Binary, scaled from the w=8.5 l=0.3 local unit. The short units keep the drain
* capacitance on the common sources low, because its recharge after each crossover
* is drawn from the pad and sets the de-emphasis floor. Every unit and the local
* unit have fingers of 3 to 5 um and at least 7 um in all, so they share one model
* bin both in plain ngspice and in its HSPICE-compatible mode.
XTpre4    source_pre   gate_pre4   vss  vss  sky130_fd_pr__nfet_01v8  w=14.61  l=0.3   nf=4   ad=2.118    as=3.178    pd=15.77   ps=23.66   m=16 mult=16    $ 1.72 units a step, 13.5 mA at 31: the largest tap
XTpre3    source_pre   gate_pre3   vss  vss  sky130_fd_pr__nfet_01v8  w=14.61  l=0.3   nf=4   ad=2.118    as=3.178    pd=15.77   ps=23.66   m=8 mult=8
XTpre2    source_pre   gate_pre2   vss  vss  sky130_fd_pr__nfet_01v8  w=14.61  l=0.3   nf=4   ad=2.118    as=3.178    pd=15.77   ps=23.66   m=4 mult=4
XTpre1    source_pre   gate_pre1   vss  vss  sky130_fd_pr__nfet_01v8  w=14.61  l=0.3   nf=4   ad=2.118    as=3.178    pd=15.77   ps=23.66   m=2 mult=2
XTpre0    source_pre   gate_pre0   vss  vss  sky130_fd_pr__nfet_01v8  w=14.61  l=0.3   nf=4   ad=2.118    as=3.178    pd=15.77   ps=23.66

XTmain4   source_main  gate_main4  vss  vss  sky130_fd_pr__nfet_01v8  w=7.08   l=0.3   nf=2   ad=1.027    as=2.053    pd=7.66    ps=15.32   m=16 mult=16    $ 0.83 units a step, 6.5 mA at 31
XTmain3   source_main  gate_main3  vss  vss  sky130_fd_pr__nfet_01v8  w=7.08   l=0.3   nf=2   ad=1.027    as=2.053    pd=7.66    ps=15.32   m=8 mult=8
XTmain2   source_main  gate_main2  vss  vss  sky130_fd_pr__nfet_01v8  w=7.08   l=0.3   nf=2   ad=1.027    as=2.053    pd=7.66    ps=15.32   m=4 mult=4
XTmain1   source_main  gate_main1  vss  vss  sky130_fd_pr__nfet_01v8  w=7.08   l=0.3   nf=2   ad=1.027    as=2.053    pd=7.66    ps=15.32   m=2 mult=2
XTmain0   source_main  gate_main0  vss  vss  sky130_fd_pr__nfet_01v8  w=7.08   l=0.3   nf=2   ad=1.027    as=2.053    pd=7.66    ps=15.32

XTpost4   source_post  gate_post4  vss  vss  sky130_fd_pr__nfet_01v8  w=8.88   l=0.3   nf=2   ad=1.288    as=2.575    pd=9.46    ps=18.92   m=16 mult=16    $ 1.05 units a step, 8.5 mA at 31
XTpost3   source_post  gate_post3  vss  vss  sky130_fd_pr__nfet_01v8  w=8.88   l=0.3   nf=2   ad=1.288    as=2.575    pd=9.46    ps=18.92   m=8 mult=8
XTpost2   source_post  gate_post2  vss  vss  sky130_fd_pr__nfet_01v8  w=8.88   l=0.3   nf=2   ad=1.288    as=2.575    pd=9.46    ps=18.92   m=4 mult=4
XTpost1   source_post  gate_post1  vss  vss  sky130_fd_pr__nfet_01v8  w=8.88   l=0.3   nf=2   ad=1.288    as=2.575    pd=9.46    ps=18.92   m=2 mult=2
XTpost0   source_post  gate_post0  vss  vss  sky130_fd_pr__nfet_01v8  w=8.88   l=0.3   nf=2   ad=1.288    as=2.575    pd=9.46    ps=18.92

* Each gate line hangs on a minimum switch, so an edge on the DAC drains kicks it through
* the overlap capacitance and it takes nanoseconds to recover. The gate caps hold it, so
* the tail current of one UI does not depend on the edges before it.
XCpre4    vss          gate_pre4   vss  vss  sky130_fd_pr__nfet_01v8  w=20.5   l=1.5   nf=4   ad=2.972    as=4.459    pd=21.66   ps=32.49   m=16 mult=16    $ about seven times the gate area of its DAC bit
XCpre3    vss          gate_pre3   vss  vss  sky130_fd_pr__nfet_01v8  w=20.5   l=1.5   nf=4   ad=2.972    as=4.459    pd=21.66   ps=32.49   m=8 mult=8
XCpre2    vss          gate_pre2   vss  vss  sky130_fd_pr__nfet_01v8  w=20.5   l=1.5   nf=4   ad=2.972    as=4.459    pd=21.66   ps=32.49   m=4 mult=4
XCpre1    vss          gate_pre1   vss  vss  sky130_fd_pr__nfet_01v8  w=20.5   l=1.5   nf=4   ad=2.972    as=4.459    pd=21.66   ps=32.49   m=2 mult=2
XCpre0    vss          gate_pre0   vss  vss  sky130_fd_pr__nfet_01v8  w=20.5   l=1.5   nf=4   ad=2.972    as=4.459    pd=21.66   ps=32.49

XCmain4   vss          gate_main4  vss  vss  sky130_fd_pr__nfet_01v8  w=9.92   l=1.5   nf=2   ad=1.438    as=2.877    pd=10.5    ps=21      m=16 mult=16
XCmain3   vss          gate_main3  vss  vss  sky130_fd_pr__nfet_01v8  w=9.92   l=1.5   nf=2   ad=1.438    as=2.877    pd=10.5    ps=21      m=8 mult=8
XCmain2   vss          gate_main2  vss  vss  sky130_fd_pr__nfet_01v8  w=9.92   l=1.5   nf=2   ad=1.438    as=2.877    pd=10.5    ps=21      m=4 mult=4
XCmain1   vss          gate_main1  vss  vss  sky130_fd_pr__nfet_01v8  w=9.92   l=1.5   nf=2   ad=1.438    as=2.877    pd=10.5    ps=21      m=2 mult=2
XCmain0   vss          gate_main0  vss  vss  sky130_fd_pr__nfet_01v8  w=9.92   l=1.5   nf=2   ad=1.438    as=2.877    pd=10.5    ps=21

XCpost4   vss          gate_post4  vss  vss  sky130_fd_pr__nfet_01v8  w=12.57  l=1.5   nf=2   ad=1.823    as=3.645    pd=13.15   ps=26.3    m=16 mult=16
XCpost3   vss          gate_post3  vss  vss  sky130_fd_pr__nfet_01v8  w=12.57  l=1.5   nf=2   ad=1.823    as=3.645    pd=13.15   ps=26.3    m=8 mult=8
XCpost2   vss          gate_post2  vss  vss  sky130_fd_pr__nfet_01v8  w=12.57  l=1.5   nf=2   ad=1.823    as=3.645    pd=13.15   ps=26.3    m=4 mult=4
XCpost1   vss          gate_post1  vss  vss  sky130_fd_pr__nfet_01v8  w=12.57  l=1.5   nf=2   ad=1.823    as=3.645    pd=13.15   ps=26.3    m=2 mult=2
XCpost0   vss          gate_post0  vss  vss  sky130_fd_pr__nfet_01v8  w=12.57  l=1.5   nf=2   ad=1.823    as=3.645    pd=13.15   ps=26.3

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------

* Pre and main pull txn down when their p input is high, so they add. Post is crossed
* and subtracts.
*
* Each pair is drawn interdigitated in pairs of fingers (AABB) with its source strips
* outside, and its two end strips are the drains of the DAC units beside it. Those two
* strips are counted once, in the DAC units' ad, so each pair carries only its inner
* source strips.
XPRA   txn   prep    source_pre   vss  sky130_fd_pr__nfet_01v8  w=76   l=0.15  nf=16  ad=11.02   as=11.02   pd=80.64   ps=80.64    $ widest: the largest tail at about 0.18 mA/um
XPRB   txp   pren    source_pre   vss  sky130_fd_pr__nfet_01v8  w=76   l=0.15  nf=16  ad=11.02   as=11.02   pd=80.64   ps=80.64
XMAA   txn   mainp   source_main  vss  sky130_fd_pr__nfet_01v8  w=27   l=0.15  nf=6   ad=3.915   as=3.915   pd=28.74   ps=28.74    $ 0.24 mA/um: light load on the main predriver, sets the floor
XMAB   txp   mainn   source_main  vss  sky130_fd_pr__nfet_01v8  w=27   l=0.15  nf=6   ad=3.915   as=3.915   pd=28.74   ps=28.74
XPOA   txp   postp   source_post  vss  sky130_fd_pr__nfet_01v8  w=46   l=0.15  nf=10  ad=6.67    as=6.67    pd=48.9    ps=48.9     $ 0.18 mA/um, crossed
XPOB   txn   postn   source_post  vss  sky130_fd_pr__nfet_01v8  w=46   l=0.15  nf=10  ad=6.67    as=6.67    pd=48.9    ps=48.9

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* From the floor plan of the drawn driver, not extracted. The drawn buses must stay at
* or below these.
CWpre    source_pre   vss  45f     $ two 44 um rows: li1 on 78 strips and 95 um of metal1 bus
CWmain   source_main  vss  20f     $ one 42 um row: li1 on 37 strips and 42 um of metal1 bus
CWpost   source_post  vss  25f     $ one 45 um row: li1 on 41 strips and 45 um of metal1 bus
CWtxp    txp          vss  28f     $ drain strips and buses, 50 um of metal4 to the loads, load bus
CWtxn    txn          vss  28f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* fixed part, 67 ohm a side with every leg off
XFp0  vdd  txp  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81                $ 402 ohm each
XFp1  vdd  txp  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFp2  vdd  txp  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFp3  vdd  txp  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFp4  vdd  txp  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFp5  vdd  txp  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81

XFn0  vdd  txn  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFn1  vdd  txn  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFn2  vdd  txn  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFn3  vdd  txn  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFn4  vdd  txn  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81
XFn5  vdd  txn  vss    sky130_fd_pr__res_high_po  w=5.73  l=5.81

* Thermometer legs, term0 on first. Legs 0 to 14 are 3.1 kohm and legs 15 to 30 are
* 2.34 kohm, switch included, so every step stays near 2 % of the resistance. The
* switches are small because each leg hangs its switch drain on the pad.

XIterm0n  term0_b  term0    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm0p  term0_b  term0    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm0p  leg0p    term0_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16      $ about 0.85 kohm
XSterm0n  leg0n    term0_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm0p  leg0p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25                                                    $ group A leg
XRterm0n  leg0n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm1n  term1_b  term1    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm1p  term1_b  term1    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm1p  leg1p    term1_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm1n  leg1n    term1_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm1p  leg1p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm1n  leg1n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm2n  term2_b  term2    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm2p  term2_b  term2    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm2p  leg2p    term2_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm2n  leg2n    term2_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm2p  leg2p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm2n  leg2n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm3n  term3_b  term3    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm3p  term3_b  term3    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm3p  leg3p    term3_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm3n  leg3n    term3_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm3p  leg3p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm3n  leg3n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm4n  term4_b  term4    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm4p  term4_b  term4    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm4p  leg4p    term4_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm4n  leg4n    term4_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm4p  leg4p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm4n  leg4n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm5n  term5_b  term5    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm5p  term5_b  term5    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm5p  leg5p    term5_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm5n  leg5n    term5_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm5p  leg5p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm5n  leg5n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm6n  term6_b  term6    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm6p  term6_b  term6    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm6p  leg6p    term6_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm6n  leg6n    term6_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm6p  leg6p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm6n  leg6n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm7n  term7_b  term7    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm7p  term7_b  term7    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm7p  leg7p    term7_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm7n  leg7n    term7_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm7p  leg7p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm7n  leg7n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm8n  term8_b  term8    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm8p  term8_b  term8    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm8p  leg8p    term8_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm8n  leg8n    term8_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm8p  leg8p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm8n  leg8n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm9n  term9_b  term9    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm9p  term9_b  term9    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm9p  leg9p    term9_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm9n  leg9n    term9_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm9p  leg9p    txp      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm9n  leg9n    txn      vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm10n  term10_b  term10    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm10p  term10_b  term10    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm10p  leg10p    term10_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm10n  leg10n    term10_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm10p  leg10p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm10n  leg10n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm11n  term11_b  term11    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm11p  term11_b  term11    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm11p  leg11p    term11_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm11n  leg11n    term11_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm11p  leg11p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm11n  leg11n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm12n  term12_b  term12    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm12p  term12_b  term12    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm12p  leg12p    term12_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm12n  leg12n    term12_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm12p  leg12p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm12n  leg12n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm13n  term13_b  term13    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm13p  term13_b  term13    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm13p  leg13p    term13_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm13n  leg13n    term13_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm13p  leg13p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm13n  leg13n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm14n  term14_b  term14    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm14p  term14_b  term14    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm14p  leg14p    term14_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm14n  leg14n    term14_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm14p  leg14p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25
XRterm14n  leg14n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=3.25

XIterm15n  term15_b  term15    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm15p  term15_b  term15    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm15p  leg15p    term15_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm15n  leg15n    term15_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm15p  leg15p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46                                                    $ group B leg
XRterm15n  leg15n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm16n  term16_b  term16    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm16p  term16_b  term16    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm16p  leg16p    term16_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm16n  leg16n    term16_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm16p  leg16p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm16n  leg16n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm17n  term17_b  term17    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm17p  term17_b  term17    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm17p  leg17p    term17_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm17n  leg17n    term17_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm17p  leg17p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm17n  leg17n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm18n  term18_b  term18    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm18p  term18_b  term18    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm18p  leg18p    term18_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm18n  leg18n    term18_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm18p  leg18p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm18n  leg18n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm19n  term19_b  term19    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm19p  term19_b  term19    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm19p  leg19p    term19_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm19n  leg19n    term19_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm19p  leg19p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm19n  leg19n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm20n  term20_b  term20    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm20p  term20_b  term20    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm20p  leg20p    term20_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm20n  leg20n    term20_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm20p  leg20p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm20n  leg20n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm21n  term21_b  term21    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm21p  term21_b  term21    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm21p  leg21p    term21_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm21n  leg21n    term21_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm21p  leg21p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm21n  leg21n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm22n  term22_b  term22    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm22p  term22_b  term22    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm22p  leg22p    term22_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm22n  leg22n    term22_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm22p  leg22p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm22n  leg22n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm23n  term23_b  term23    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm23p  term23_b  term23    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm23p  leg23p    term23_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm23n  leg23n    term23_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm23p  leg23p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm23n  leg23n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm24n  term24_b  term24    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm24p  term24_b  term24    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm24p  leg24p    term24_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm24n  leg24n    term24_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm24p  leg24p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm24n  leg24n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm25n  term25_b  term25    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm25p  term25_b  term25    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm25p  leg25p    term25_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm25n  leg25n    term25_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm25p  leg25p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm25n  leg25n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm26n  term26_b  term26    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm26p  term26_b  term26    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm26p  leg26p    term26_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm26n  leg26n    term26_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm26p  leg26p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm26n  leg26n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm27n  term27_b  term27    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm27p  term27_b  term27    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm27p  leg27p    term27_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm27n  leg27n    term27_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm27p  leg27p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm27n  leg27n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm28n  term28_b  term28    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm28p  term28_b  term28    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm28p  leg28p    term28_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm28n  leg28n    term28_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm28p  leg28p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm28n  leg28n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm29n  term29_b  term29    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm29p  term29_b  term29    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm29p  leg29p    term29_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm29n  leg29n    term29_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm29p  leg29p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm29n  leg29n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

XIterm30n  term30_b  term30    vss  vss  sky130_fd_pr__nfet_01v8    w=0.42  l=0.15        ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIterm30p  term30_b  term30    vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.84  l=0.15        ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XSterm30p  leg30p    term30_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XSterm30n  leg30n    term30_b  vdd  vdd  sky130_fd_pr__pfet_01v8    w=4     l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58  ps=9.16
XRterm30p  leg30p    txp       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46
XRterm30n  leg30n    txn       vss       sky130_fd_pr__res_high_po  w=0.69  l=1.46

.ends tx_driver
