* tap_retime.spice
* ------------------------------------------------------------------------------
* tap_retime    Retiming latches and the three tap selectors
* ------------------------------------------------------------------------------

.subckt tap_retime ep en op on ckp ckn prep pren mainp mainn postp postn vbn vdd vss

* ------------------------------------------------------------------------------
* Capture on the falling edge
* ------------------------------------------------------------------------------

* E flip-flop
xefm ep        en        ckp ckn emidp     emidn     vbn vdd vss cml_latch
xefs emidp     emidn     ckn ckp e0p       e0n       vbn vdd vss cml_latch

* O flip-flop, then transparent high
xofm op        on        ckp ckn omidp     omidn     vbn vdd vss cml_latch
xofs omidp     omidn     ckn ckp ofp       ofn       vbn vdd vss cml_latch
xo0  ofp       ofn       ckp ckn o0p       o0n       vbn vdd vss cml_latch

* ------------------------------------------------------------------------------
* Delay latches
* ------------------------------------------------------------------------------

xe1  e0p       e0n       ckp ckn e1p       e1n       vbn vdd vss cml_latch
xe2  e1p       e1n       ckn ckp e2p       e2n       vbn vdd vss cml_latch
xo1  o0p       o0n       ckn ckp o1p       o1n       vbn vdd vss cml_latch
xo2  o1p       o1n       ckp ckn o2p       o2n       vbn vdd vss cml_latch

* ------------------------------------------------------------------------------
* Tap selectors, a passed while the clock is high
* ------------------------------------------------------------------------------

xpre  e0p e0n o0p o0n ckp ckn prep  pren  vbn vdd vss cml_mux2
xmain o1p o1n e1p e1n ckp ckn mainp mainn vbn vdd vss cml_mux2
xpost e2p e2n o2p o2n ckp ckn postp postn vbn vdd vss cml_mux2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* latch to latch and selector, about 80 um each
cwire_emidp emidp vss 10f
cwire_emidn emidn vss 10f
cwire_omidp omidp vss 10f
cwire_omidn omidn vss 10f
cwire_ofp   ofp   vss 10f
cwire_ofn   ofn   vss 10f
cwire_e0p   e0p   vss 15f
cwire_e0n   e0n   vss 15f
cwire_e1p   e1p   vss 15f
cwire_e1n   e1n   vss 15f
cwire_e2p   e2p   vss 15f
cwire_e2n   e2n   vss 15f
cwire_o0p   o0p   vss 15f
cwire_o0n   o0n   vss 15f
cwire_o1p   o1p   vss 15f
cwire_o1n   o1n   vss 15f
cwire_o2p   o2p   vss 15f
cwire_o2n   o2n   vss 15f

* clock spine to nine latches and three selectors, about 250 um
cwire_ckp   ckp   vss 40f
cwire_ckn   ckn   vss 40f
.ends tap_retime
