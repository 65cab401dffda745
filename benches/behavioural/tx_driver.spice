* tx_driver.spice
* ------------------------------------------------------------------------------
* tx_driver    Behavioural three-tap current-mode driver, bench only
* ------------------------------------------------------------------------------

.subckt tx_driver prep pren mainp mainn postp postn pre4 pre3 pre2 pre1 pre0 main4 main3 main2 main1 main0
+ post4 post3 post2 post1 post0 term30 term29 term28 term27 term26 term25 term24 term23 term22 term21
+ term20 term19 term18 term17 term16 term15 term14 term13 term12 term11 term10 term9 term8 term7 term6
+ term5 term4 term3 term2 term1 term0 vbn_drv txp txn vdd vss

* tap currents from the codes, 13.5, 6.5 and 8.5 mA at 31
bpre ipre vss v = 0.4355m * (16 * u(v(pre4) - 0.9) + 8 * u(v(pre3) - 0.9) + 4 * u(v(pre2) - 0.9)
+ + 2 * u(v(pre1) - 0.9) + u(v(pre0) - 0.9))
bmain imain vss v = 0.2097m * (16 * u(v(main4) - 0.9) + 8 * u(v(main3) - 0.9) + 4 * u(v(main2) - 0.9)
+ + 2 * u(v(main1) - 0.9) + u(v(main0) - 0.9))
bpost ipost vss v = 0.2742m * (16 * u(v(post4) - 0.9) + 8 * u(v(post3) - 0.9) + 4 * u(v(post2) - 0.9)
+ + 2 * u(v(post1) - 0.9) + u(v(post0) - 0.9))

* steering: pre and main add, post subtracts
bspre spre vss v = 0.5 + 0.5 * tanh((v(prep) - v(pren)) / 0.1)
bsmain smain vss v = 0.5 + 0.5 * tanh((v(mainp) - v(mainn)) / 0.1)
bspost spost vss v = 0.5 + 0.5 * tanh((v(postp) - v(postn)) / 0.1)
bsinkn txn vss i = v(ipre) * v(spre) + v(imain) * v(smain) + v(ipost) * (1 - v(spost))
bsinkp txp vss i = v(ipre) * (1 - v(spre)) + v(imain) * (1 - v(smain)) + v(ipost) * v(spost)

* loads
rloadp vdd txp 50
rloadn vdd txn 50
cloadp txp vss 150f
cloadn txn vss 150f
.ends tx_driver
