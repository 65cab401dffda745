Cotbin block interfaces
=======================

1 Signal classes
----------------

Every net between two blocks of the slice belongs to one of the classes below. A block output of a class must drive any input of the same class at every corner, with its next stage as the load.

======  ==========================  ==========================  =============================================================
Class   High level                  Low level                   Found at
======  ==========================  ==========================  =============================================================
CMOS    vdd                         0                           words, the 250 MHz and 500 MHz clocks, the 16:4 tree, codes
D       vdd                         vdd - vdd / 4               data CML: cmos2cml, cml_latch and cml_mux2 outputs, predriver input
C       about vdd - vdd / 8         about vdd - 3 vdd / 8       clock CML: dcc and cml_clkbuf outputs, every CML clock input
P       vdd                         about vdd - 0.95 V          predriver outputs into the tx_driver pairs
======  ==========================  ==========================  =============================================================

The clock class sits lower than the data class because the clock pair of a latch or selector is stacked under its data pair. Its common mode is dropped in the clock buffer by a shared resistor above the two loads, so the drop costs no current. The clock pairs then switch in triode, which is enough to steer the tail. The predriver widens the swing instead of shifting its high level, because the output pairs need the highest gate level to keep their tails saturated at the lowest pad level. Swing is per side, and differential pairs end in ``p`` and ``n``. The CML levels are fractions of vdd, because the chip has no other voltage reference (0.225 V and 0.45 V below vdd at 1.8 V for the clock class).

2 Bias
------

The bench feeds a 100 uA reference current into ``ibias`` of ``bias_gen``. ``bias_gen`` gives two gate lines.

===========  ======================================================  ==========================================
Line         Unit device                                             Current of the unit
===========  ======================================================  ==========================================
vbn_cml      sky130_fd_pr__nfet_01v8 w=4 l=0.5                       vdd / 4 over a res_high_po of 4 kohm nominal
vbn_drv      sky130_fd_pr__nfet_01v8 w=4 l=0.5                       258 uA, from the reference, fixed
===========  ======================================================  ==========================================

A CML tail of m units carries m times the unit current and has loads of 4 kohm / m, so its swing is a quarter of vdd per side (0.45 V at 1.8 V) at every corner. The unit carries 112.6 uA at tt. Tails are written as the unit device with ``m=`` inside the cell. A cell is never instantiated with ``m=``, because ngspice then replaces the ``m`` of every device inside it; a cell that comes in sizes takes a ``size`` parameter (the predriver) or is instantiated several times in parallel.

3 Clocks
--------

The bench supplies four clocks, each through a real source impedance with real edges, in one fixed phase relation chosen at tt.

=========  ======  ===================  ==============================================
Clock      Class   Feeds                Edge that captures
=========  ======  ===================  ==============================================
ck250      CMOS    16:8 stage           rising, near the middle of each word
ck500      CMOS    8:4 stage            rising, near the middle of each 16:8 bit
ck1g       C       ser4to2              rising, near the middle of each cmos2cml bit
ck2g       C       dcc, tap_retime      falling, near the middle of each E and O bit
=========  ======  ===================  ==============================================

4 Bit order
-----------

Bit 0 of a word is sent first. The 32:16 stage sends bits 15:0 and then 31:16. Each 2:1 cell sends its input d0 while its clock is high and d1 while it is low, and cell j of a stage with n inputs merges inputs j and j + n/2. Stream j of the 4-wide bus therefore carries bits j, j+4, j+8 and j+12, and the 4:2 stage gives the even (E) and odd (O) streams.

A CMOS 2:1 cell captures both inputs on the rising edge. Its first input passes a latch transparent while the clock is low, whose slave is the selector itself, and is sent while the clock is high. The second input passes a complete rising-edge flip-flop and is sent while the clock is low. Each selector input therefore changes only while the selector passes the other.

In the CML 4:2 stage each converter output is retimed by a rising-edge flip-flop on the 1 GHz clock, and the second input of each selector also passes a latch transparent while the clock is low. The selectors take the inverted clock, so the first input is sent while the 1 GHz clock is low and the second while it is high. The bit order is the same as in the CMOS stages.

5 Tap retiming
--------------

The E and O streams are captured by flip-flops on the falling edge of the 2 GHz clock. O then passes a latch transparent while the clock is high. The streams below feed the three tap selectors.

=======  ======================  ==================
Stream   Latch input             Transparent while
=======  ======================  ==================
E0       E flip-flop             (flip-flop)
O0       O flip-flop, latch      high
E1       E0                      high
E2       E1                      low
O1       O0                      low
O2       O1                      high
=======  ======================  ==================

While the clock is high the pre selector passes E0, the main selector O1 and the post selector E2. While it is low they pass O0, E1 and O2. The main selector then carries d[n], the pre selector d[n+1] and the post selector d[n-1].

6 Driver polarity
-----------------

The pre and main pairs pull ``txn`` down when their ``p`` input is high, so ``txp - txn`` follows both inputs and the two taps add. The post pair is wired the other way round and subtracts. Codes are static CMOS levels, and a tap's tail current is its code times its step. The model sets all three codes (the document on the eye budget, section 2.1). The tap codes are listed below, with their currents at tt.

=====  ===========  ========  ==========  ========================================
Tap    Code         Step      Code 31     Sign at the pads
=====  ===========  ========  ==========  ========================================
pre    pre[4:0]     435 uA    13.5 mA     adds
main   main[4:0]    210 uA    6.5 mA      adds
post   post[4:0]    274 uA    8.5 mA      subtracts
=====  ===========  ========  ==========  ========================================

The three full scales add to 28.5 mA, so no code combination takes a pad below its low level at ss.

7 Ports
-------

A bus is written bit by bit with its most significant bit first, so ``code[7:0]`` becomes ``code7 ... code0``. The leaf cells have the ports below, in this order.

============  ==========================================================================================================
Cell          Ports
============  ==========================================================================================================
bias_gen      ibias vbn_cml vbn_drv vdd vss
cmos_mux2     d0 d1 ck ckb q vdd vss
cmos2cml      a yp yn vbn vdd vss
cml_latch     dp dn ckp ckn qp qn vbn vdd vss
cml_mux2      ap an bp bn ckp ckn yp yn vbn vdd vss
cml_clkbuf    ip in op on vbn vdd vss
dcc           ip in op on code7 code6 code5 code4 code3 code2 code1 code0 vbn vdd vss
predriver     ip in op on vbn vdd vss
tx_driver     prep pren mainp mainn postp postn pre4 ... pre0 main4 ... main0 post4 ... post0 term30 ... term0 vbn_drv txp txn vdd vss
tx_pad        pad core vdd vss
============  ==========================================================================================================

The corrector code is eight bits wide, so that one code step stays at most 0.25% of duty at the slow corner while the range still covers +-8% plus four sigma of comparator offset at the fast corner. The levels have the ports below.

============  ==========================================================================================================
Level         Ports
============  ==========================================================================================================
ser16to4      d0 ... d15 ck250 ck500 q0 q1 q2 q3 vdd vss
ser4to2       a0 a1 a2 a3 ck1gp ck1gn ep en op on vbn vdd vss
tap_retime    ep en op on ckp ckn prep pren mainp mainn postp postn vbn vdd vss
clock_tree    ck2g_ip ck2g_in ck1g_ip ck1g_in code7 ... code0 ck2gp ck2gn ck1gp ck1gn vbn vdd vss
tx_slice      d0 ... d15 ck250 ck500 ck1g_ip ck1g_in ck2g_ip ck2g_in code7 ... code0 pre4 ... pre0 main4 ... main0 post4 ... post0 term30 ... term0 ibias txp txn vdd vss
============  ==========================================================================================================

A cml_latch is transparent while ``ckp`` is above ``ckn``; an instance that is transparent in the low phase swaps the two. A cml_mux2 passes ``a`` while ``ckp`` is above ``ckn``.
