* mult_pairs.spice
* ------------------------------------------------------------------------------
* mult_pairs    Instances with m and mult, matched and not
* ------------------------------------------------------------------------------

.subckt mult_pairs d g s b

* flagged: m without mult
XLONE   d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4

* flagged: values differ, mult on a continuation line
XSPLIT  d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 M=4
+ mult=2

* passes: equal values in either case across a continuation line
XPAIR   d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2
+ MULT=2

* flagged: mult without m
XORPHAN d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2

* passes: neither, the m=8 below sits in a comment
XPLAIN  d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5    $ not m=8

.ends mult_pairs
