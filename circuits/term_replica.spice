* term_replica.spice
* ------------------------------------------------------------------------------
* term_replica    Scaled termination replica and reference mirror
* ------------------------------------------------------------------------------

.subckt term_replica term30 term29 term28 term27 term26 term25 term24 term23 term22 term21 term20 term19 term18
+ term17 term16 term15 term14 term13 term12 term11 term10 term9 term8 term7 term6 term5 term4 term3 term2 term1 term0
+ rref iref cmpp cmpn vdd vss

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------

* Both branches carry 1.2 times the reference, so that the smallest step near 50 ohm
* (a 3.1 kohm leg at tt and -40 C) stays above 8 mV. The replica then sits about 0.51 V
* below vdd at the crossing, against 0.45 V at the pads.
XM1      iref      iref      vss       vss       sky130_fd_pr__nfet_01v8     w=4  l=5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=5 mult=5    $ long and wide: the outputs differ by 0.2 % sigma
XM2      cmpp      iref      vss       vss       sky130_fd_pr__nfet_01v8     w=4  l=5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=6 mult=6
XM3      rref      iref      vss       vss       sky130_fd_pr__nfet_01v8     w=4  l=5  ad=1.16  as=1.16  pd=8.58  ps=8.58  m=6 mult=6

* ------------------------------------------------------------------------------
* Kickback filter
* ------------------------------------------------------------------------------

* The comparator's kickback upsets unequal inputs unequally, and the swap does not
* cancel that. cmpn is therefore given the replica's resistance and capacitance, which
* also keeps the reference pin's own capacitance away from it. The sense resistor
* carries no current.
XRsense  rref      cmpn      vss       sky130_fd_pr__res_high_po   w=0.35  l=3.3    $ 4.25 kohm, the replica at the crossing
XCp      cmpp      vss       sky130_fd_pr__cap_mim_m3_1  w=16  l=16    $ 0.5 pF
XCn      cmpn      vss       sky130_fd_pr__cap_mim_m3_1  w=19  l=19    $ 0.7 pF: XCp and the replica's own

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------

* Fourteen of the pad's 402 ohm units in series stand for 85 times its six in parallel,
* so the poly heads keep their share of the resistance.
XF0      vdd       fixed1    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895    $ 407 ohm each, 85 / 14 times the pad's 67 ohm
XF1      fixed1    fixed2    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF2      fixed2    fixed3    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF3      fixed3    fixed4    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF4      fixed4    fixed5    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF5      fixed5    fixed6    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF6      fixed6    fixed7    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF7      fixed7    fixed8    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF8      fixed8    fixed9    vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF9      fixed9    fixed10   vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF10     fixed10   fixed11   vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF11     fixed11   fixed12   vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF12     fixed12   fixed13   vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895
XF13     fixed13   cmpp      vss       sky130_fd_pr__res_high_po   w=5.73  l=5.895

* ------------------------------------------------------------------------------
* Thermometer legs
* ------------------------------------------------------------------------------

* Each leg is 85 times the pad leg of the same code, term0 on first. Five pfets in series
* stand for the pad switch at 85 times its resistance. A single long pfet would drift 8 to
* 12 % over temperature against the short pad switch, and the stack drifts about 3 %.
* The resistors are half the pad's width, which quarters their capacitance on cmpp.
XI0n     leg0_b    term0     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42    $ minimum inverter
XI0p     leg0_b    term0     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS0a     leg0a     leg0_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58    $ five in series: 85 times the pad switch
XS0b     leg0b     leg0_b    leg0a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS0c     leg0c     leg0_b    leg0b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS0d     leg0d     leg0_b    leg0c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS0e     leg0e     leg0_b    leg0d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR0      leg0e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1    $ group A: with its stack, 85 times the pad leg

XI1n     leg1_b    term1     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI1p     leg1_b    term1     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS1a     leg1a     leg1_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS1b     leg1b     leg1_b    leg1a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS1c     leg1c     leg1_b    leg1b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS1d     leg1d     leg1_b    leg1c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS1e     leg1e     leg1_b    leg1d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR1      leg1e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI2n     leg2_b    term2     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI2p     leg2_b    term2     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS2a     leg2a     leg2_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS2b     leg2b     leg2_b    leg2a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS2c     leg2c     leg2_b    leg2b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS2d     leg2d     leg2_b    leg2c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS2e     leg2e     leg2_b    leg2d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR2      leg2e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI3n     leg3_b    term3     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI3p     leg3_b    term3     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS3a     leg3a     leg3_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS3b     leg3b     leg3_b    leg3a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS3c     leg3c     leg3_b    leg3b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS3d     leg3d     leg3_b    leg3c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS3e     leg3e     leg3_b    leg3d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR3      leg3e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI4n     leg4_b    term4     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI4p     leg4_b    term4     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS4a     leg4a     leg4_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS4b     leg4b     leg4_b    leg4a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS4c     leg4c     leg4_b    leg4b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS4d     leg4d     leg4_b    leg4c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS4e     leg4e     leg4_b    leg4d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR4      leg4e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI5n     leg5_b    term5     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI5p     leg5_b    term5     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS5a     leg5a     leg5_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS5b     leg5b     leg5_b    leg5a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS5c     leg5c     leg5_b    leg5b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS5d     leg5d     leg5_b    leg5c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS5e     leg5e     leg5_b    leg5d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR5      leg5e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI6n     leg6_b    term6     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI6p     leg6_b    term6     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS6a     leg6a     leg6_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS6b     leg6b     leg6_b    leg6a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS6c     leg6c     leg6_b    leg6b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS6d     leg6d     leg6_b    leg6c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS6e     leg6e     leg6_b    leg6d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR6      leg6e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI7n     leg7_b    term7     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI7p     leg7_b    term7     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS7a     leg7a     leg7_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS7b     leg7b     leg7_b    leg7a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS7c     leg7c     leg7_b    leg7b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS7d     leg7d     leg7_b    leg7c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS7e     leg7e     leg7_b    leg7d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR7      leg7e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI8n     leg8_b    term8     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI8p     leg8_b    term8     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS8a     leg8a     leg8_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS8b     leg8b     leg8_b    leg8a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS8c     leg8c     leg8_b    leg8b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS8d     leg8d     leg8_b    leg8c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS8e     leg8e     leg8_b    leg8d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR8      leg8e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI9n     leg9_b    term9     vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI9p     leg9_b    term9     vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS9a     leg9a     leg9_b    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS9b     leg9b     leg9_b    leg9a     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS9c     leg9c     leg9_b    leg9b     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS9d     leg9d     leg9_b    leg9c     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS9e     leg9e     leg9_b    leg9d     vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR9      leg9e     cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI10n    leg10_b   term10    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI10p    leg10_b   term10    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS10a    leg10a    leg10_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS10b    leg10b    leg10_b   leg10a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS10c    leg10c    leg10_b   leg10b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS10d    leg10d    leg10_b   leg10c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS10e    leg10e    leg10_b   leg10d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR10     leg10e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI11n    leg11_b   term11    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI11p    leg11_b   term11    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS11a    leg11a    leg11_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS11b    leg11b    leg11_b   leg11a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS11c    leg11c    leg11_b   leg11b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS11d    leg11d    leg11_b   leg11c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS11e    leg11e    leg11_b   leg11d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR11     leg11e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI12n    leg12_b   term12    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI12p    leg12_b   term12    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS12a    leg12a    leg12_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS12b    leg12b    leg12_b   leg12a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS12c    leg12c    leg12_b   leg12b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS12d    leg12d    leg12_b   leg12c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS12e    leg12e    leg12_b   leg12d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR12     leg12e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI13n    leg13_b   term13    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI13p    leg13_b   term13    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS13a    leg13a    leg13_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS13b    leg13b    leg13_b   leg13a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS13c    leg13c    leg13_b   leg13b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS13d    leg13d    leg13_b   leg13c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS13e    leg13e    leg13_b   leg13d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR13     leg13e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI14n    leg14_b   term14    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI14p    leg14_b   term14    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS14a    leg14a    leg14_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS14b    leg14b    leg14_b   leg14a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS14c    leg14c    leg14_b   leg14b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS14d    leg14d    leg14_b   leg14c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS14e    leg14e    leg14_b   leg14d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR14     leg14e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=169.1

XI15n    leg15_b   term15    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI15p    leg15_b   term15    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS15a    leg15a    leg15_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS15b    leg15b    leg15_b   leg15a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS15c    leg15c    leg15_b   leg15b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS15d    leg15d    leg15_b   leg15c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS15e    leg15e    leg15_b   leg15d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR15     leg15e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4    $ group B, likewise

XI16n    leg16_b   term16    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI16p    leg16_b   term16    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS16a    leg16a    leg16_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS16b    leg16b    leg16_b   leg16a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS16c    leg16c    leg16_b   leg16b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS16d    leg16d    leg16_b   leg16c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS16e    leg16e    leg16_b   leg16d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR16     leg16e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI17n    leg17_b   term17    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI17p    leg17_b   term17    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS17a    leg17a    leg17_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS17b    leg17b    leg17_b   leg17a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS17c    leg17c    leg17_b   leg17b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS17d    leg17d    leg17_b   leg17c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS17e    leg17e    leg17_b   leg17d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR17     leg17e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI18n    leg18_b   term18    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI18p    leg18_b   term18    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS18a    leg18a    leg18_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS18b    leg18b    leg18_b   leg18a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS18c    leg18c    leg18_b   leg18b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS18d    leg18d    leg18_b   leg18c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS18e    leg18e    leg18_b   leg18d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR18     leg18e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI19n    leg19_b   term19    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI19p    leg19_b   term19    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS19a    leg19a    leg19_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS19b    leg19b    leg19_b   leg19a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS19c    leg19c    leg19_b   leg19b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS19d    leg19d    leg19_b   leg19c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS19e    leg19e    leg19_b   leg19d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR19     leg19e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI20n    leg20_b   term20    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI20p    leg20_b   term20    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS20a    leg20a    leg20_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS20b    leg20b    leg20_b   leg20a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS20c    leg20c    leg20_b   leg20b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS20d    leg20d    leg20_b   leg20c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS20e    leg20e    leg20_b   leg20d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR20     leg20e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI21n    leg21_b   term21    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI21p    leg21_b   term21    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS21a    leg21a    leg21_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS21b    leg21b    leg21_b   leg21a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS21c    leg21c    leg21_b   leg21b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS21d    leg21d    leg21_b   leg21c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS21e    leg21e    leg21_b   leg21d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR21     leg21e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI22n    leg22_b   term22    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI22p    leg22_b   term22    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS22a    leg22a    leg22_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS22b    leg22b    leg22_b   leg22a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS22c    leg22c    leg22_b   leg22b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS22d    leg22d    leg22_b   leg22c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS22e    leg22e    leg22_b   leg22d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR22     leg22e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI23n    leg23_b   term23    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI23p    leg23_b   term23    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS23a    leg23a    leg23_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS23b    leg23b    leg23_b   leg23a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS23c    leg23c    leg23_b   leg23b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS23d    leg23d    leg23_b   leg23c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS23e    leg23e    leg23_b   leg23d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR23     leg23e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI24n    leg24_b   term24    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI24p    leg24_b   term24    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS24a    leg24a    leg24_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS24b    leg24b    leg24_b   leg24a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS24c    leg24c    leg24_b   leg24b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS24d    leg24d    leg24_b   leg24c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS24e    leg24e    leg24_b   leg24d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR24     leg24e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI25n    leg25_b   term25    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI25p    leg25_b   term25    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS25a    leg25a    leg25_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS25b    leg25b    leg25_b   leg25a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS25c    leg25c    leg25_b   leg25b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS25d    leg25d    leg25_b   leg25c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS25e    leg25e    leg25_b   leg25d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR25     leg25e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI26n    leg26_b   term26    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI26p    leg26_b   term26    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS26a    leg26a    leg26_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS26b    leg26b    leg26_b   leg26a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS26c    leg26c    leg26_b   leg26b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS26d    leg26d    leg26_b   leg26c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS26e    leg26e    leg26_b   leg26d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR26     leg26e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI27n    leg27_b   term27    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI27p    leg27_b   term27    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS27a    leg27a    leg27_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS27b    leg27b    leg27_b   leg27a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS27c    leg27c    leg27_b   leg27b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS27d    leg27d    leg27_b   leg27c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS27e    leg27e    leg27_b   leg27d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR27     leg27e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI28n    leg28_b   term28    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI28p    leg28_b   term28    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS28a    leg28a    leg28_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS28b    leg28b    leg28_b   leg28a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS28c    leg28c    leg28_b   leg28b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS28d    leg28d    leg28_b   leg28c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS28e    leg28e    leg28_b   leg28d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR28     leg28e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI29n    leg29_b   term29    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI29p    leg29_b   term29    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS29a    leg29a    leg29_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS29b    leg29b    leg29_b   leg29a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS29c    leg29c    leg29_b   leg29b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS29d    leg29d    leg29_b   leg29c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS29e    leg29e    leg29_b   leg29d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR29     leg29e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

XI30n    leg30_b   term30    vss       vss       sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI30p    leg30_b   term30    vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XS30a    leg30a    leg30_b   vdd       vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS30b    leg30b    leg30_b   leg30a    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS30c    leg30c    leg30_b   leg30b    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS30d    leg30d    leg30_b   leg30c    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XS30e    leg30e    leg30_b   leg30d    vdd       sky130_fd_pr__pfet_01v8     w=0.5  l=0.45  ad=0.145  as=0.145  pd=1.58  ps=1.58
XR30     leg30e    cmpp      vss       sky130_fd_pr__res_high_po   w=0.35  l=99.4

.ends term_replica
