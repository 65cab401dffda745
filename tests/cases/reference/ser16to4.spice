* ser16to4.spice
* ------------------------------------------------------------------------------
* ser16to4    CMOS 16:4 serializer tree
* ------------------------------------------------------------------------------

* Frozen at commit ab6a9a0 and never edited. CI times this deck in every
* run, and 23 times its CPU seconds (R) is L, the unit of the CPU budget.
* A change here would move L and every share measured in it.

.subckt ser16to4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck250 ck500
+ q0 q1 q2 q3 vdd vss

* ------------------------------------------------------------------------------
* 16:8 stage on the 250 MHz clock
* ------------------------------------------------------------------------------

xwide0  d0  d8  ck250t ck250c half0 vdd vss cmos_mux2
xwide1  d1  d9  ck250t ck250c half1 vdd vss cmos_mux2
xwide2  d2  d10 ck250t ck250c half2 vdd vss cmos_mux2
xwide3  d3  d11 ck250t ck250c half3 vdd vss cmos_mux2
xwide4  d4  d12 ck250t ck250c half4 vdd vss cmos_mux2
xwide5  d5  d13 ck250t ck250c half5 vdd vss cmos_mux2
xwide6  d6  d14 ck250t ck250c half6 vdd vss cmos_mux2
xwide7  d7  d15 ck250t ck250c half7 vdd vss cmos_mux2

* ------------------------------------------------------------------------------
* 8:4 stage on the 500 MHz clock
* ------------------------------------------------------------------------------

xnarrow0  half0 half4 ck500t ck500c q0 vdd vss cmos_mux2
xnarrow1  half1 half5 ck500t ck500c q1 vdd vss cmos_mux2
xnarrow2  half2 half6 ck500t ck500c q2 vdd vss cmos_mux2
xnarrow3  half3 half7 ck500t ck500c q3 vdd vss cmos_mux2

* ------------------------------------------------------------------------------
* Clock splitters
* ------------------------------------------------------------------------------

xsplit250 ck250 ck250t ck250c vdd vss cmos_clksplit mid=2   out=6    $ eight cells and 40 fF of wire
xsplit500 ck500 ck500t ck500c vdd vss cmos_clksplit mid=1.5 out=4    $ four cells and 20 fF of wire

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* clock pins to the splitters, about 60 um
cwire_ck250   ck250   vss 10f
cwire_ck500   ck500   vss 10f

* clock spines, about 250 um across eight cells and 120 um across four
cwire_ck250t  ck250t  vss 40f
cwire_ck250c  ck250c  vss 40f
cwire_ck500t  ck500t  vss 20f
cwire_ck500c  ck500c  vss 20f

* 16:8 outputs to the 8:4 cells, about 100 um each
cwire_half0   half0   vss 15f
cwire_half1   half1   vss 15f
cwire_half2   half2   vss 15f
cwire_half3   half3   vss 15f
cwire_half4   half4   vss 15f
cwire_half5   half5   vss 15f
cwire_half6   half6   vss 15f
cwire_half7   half7   vss 15f

* 8:4 outputs to the block edge, about 60 um each
cwire_q0      q0      vss 10f
cwire_q1      q1      vss 10f
cwire_q2      q2      vss 10f
cwire_q3      q3      vss 10f

.ends ser16to4
