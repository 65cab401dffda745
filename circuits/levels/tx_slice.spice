* tx_slice.spice
* ------------------------------------------------------------------------------
* tx_slice    Whole transmit slice from words to pads
* ------------------------------------------------------------------------------

.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck250 ck500
+ ck1g_ip ck1g_in ck2g_ip ck2g_in code7 code6 code5 code4 code3 code2 code1 code0
+ pre4 pre3 pre2 pre1 pre0 main4 main3 main2 main1 main0 post4 post3 post2 post1 post0
+ term30 term29 term28 term27 term26 term25 term24 term23 term22 term21 term20 term19 term18 term17
+ term16 term15 term14 term13 term12 term11 term10 term9 term8 term7 term6 term5 term4 term3 term2
+ term1 term0 ibias txp txn vdd vss

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------

xbias ibias vbn_cml vbn_drv vdd vss bias_gen
xclock ck2g_ip ck2g_in ck1g_ip ck1g_in code7 code6 code5 code4 code3 code2 code1 code0
+ ck2gp ck2gn ck1gp ck1gn vbn_cml vdd vss clock_tree

* ------------------------------------------------------------------------------
* Serializer
* ------------------------------------------------------------------------------

xwide d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck250 ck500
+ stream0 stream1 stream2 stream3 vdd vss ser16to4
xnarrow stream0 stream1 stream2 stream3 ck1gp ck1gn evenp evenn oddp oddn vbn_cml vdd vss ser4to2
xtaps evenp evenn oddp oddn ck2gp ck2gn tap_prep tap_pren tap_mainp tap_mainn tap_postp tap_postn
+ vbn_cml vdd vss tap_retime

* ------------------------------------------------------------------------------
* Predrivers and output stage
* ------------------------------------------------------------------------------

xdrive_pre  tap_prep  tap_pren  drive_prep  drive_pren  vbn_cml vdd vss predriver size=4
xdrive_main tap_mainp tap_mainn drive_mainp drive_mainn vbn_cml vdd vss predriver size=2
xdrive_post tap_postp tap_postn drive_postp drive_postn vbn_cml vdd vss predriver size=2

xdriver drive_prep drive_pren drive_mainp drive_mainn drive_postp drive_postn pre4 pre3 pre2 pre1 pre0
+ main4 main3 main2 main1 main0 post4 post3 post2 post1 post0
+ term30 term29 term28 term27 term26 term25 term24 term23 term22 term21 term20 term19 term18 term17
+ term16 term15 term14 term13 term12 term11 term10 term9 term8 term7 term6 term5 term4 term3 term2
+ term1 term0 vbn_drv corep coren vdd vss tx_driver

xpadp txp corep vdd vss tx_pad
xpadn txn coren vdd vss tx_pad

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* tap selectors to predrivers, about 60 um each
cwire_tap_prep   tap_prep   vss 10f
cwire_tap_pren   tap_pren   vss 10f
cwire_tap_mainp  tap_mainp  vss 10f
cwire_tap_mainn  tap_mainn  vss 10f
cwire_tap_postp  tap_postp  vss 10f
cwire_tap_postn  tap_postn  vss 10f

* predrivers to the output pairs, about 100 um each
cwire_drive_prep  drive_prep  vss 15f
cwire_drive_pren  drive_pren  vss 15f
cwire_drive_mainp drive_mainp vss 15f
cwire_drive_mainn drive_mainn vss 15f
cwire_drive_postp drive_postp vss 15f
cwire_drive_postn drive_postn vss 15f

* output stage to pads, wide metal of about 150 um
cwire_corep corep vss 30f
cwire_coren coren vss 30f

* bias lines across the slice
cwire_vbn_cml vbn_cml vss 50f
cwire_vbn_drv vbn_drv vss 30f
.ends tx_slice
