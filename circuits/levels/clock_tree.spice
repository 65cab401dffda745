* clock_tree.spice
* ------------------------------------------------------------------------------
* clock_tree    Duty corrector and CML clock buffers
* ------------------------------------------------------------------------------

.subckt clock_tree ck2g_ip ck2g_in ck1g_ip ck1g_in code7 code6 code5 code4 code3 code2 code1 code0
+ ck2gp ck2gn ck1gp ck1gn vbn vdd vss

* ------------------------------------------------------------------------------
* 2 GHz: corrector, two buffers, four buffers
* ------------------------------------------------------------------------------

* Buffers in parallel stand for one wide buffer. An instance m would replace
* the device counts inside the cell in ngspice, so it is never used here.
xdcc ck2g_ip ck2g_in dccp dccn code7 code6 code5 code4 code3 code2 code1 code0 vbn vdd vss dcc

xa0 dccp dccn midp midn vbn vdd vss cml_clkbuf
xa1 dccp dccn midp midn vbn vdd vss cml_clkbuf

xb0 midp midn ck2gp ck2gn vbn vdd vss cml_clkbuf
xb1 midp midn ck2gp ck2gn vbn vdd vss cml_clkbuf
xb2 midp midn ck2gp ck2gn vbn vdd vss cml_clkbuf
xb3 midp midn ck2gp ck2gn vbn vdd vss cml_clkbuf

* ------------------------------------------------------------------------------
* 1 GHz: one buffer, two buffers
* ------------------------------------------------------------------------------

xc0 ck1g_ip ck1g_in slowp slown vbn vdd vss cml_clkbuf

xd0 slowp slown ck1gp ck1gn vbn vdd vss cml_clkbuf
xd1 slowp slown ck1gp ck1gn vbn vdd vss cml_clkbuf

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* between stages, about 60 um
cwire_dccp  dccp  vss 10f
cwire_dccn  dccn  vss 10f
cwire_midp  midp  vss 10f
cwire_midn  midn  vss 10f
cwire_slowp slowp vss 10f
cwire_slown slown vss 10f

* outputs to their levels, about 150 um
cwire_ck2gp ck2gp vss 25f
cwire_ck2gn ck2gn vss 25f
cwire_ck1gp ck1gp vss 25f
cwire_ck1gn ck1gn vss 25f
.ends clock_tree
