Precoder carry select warned in Icarus
======================================

1 Failure
---------

Reading the carry as ``coded[31]`` inside the ``always_comb`` of ``precoder`` made Icarus print that constant selects in ``always_*`` processes are not fully supported. ``stimulus/words.py`` rejects any compiler output, so the lane words could not be made.

2 Cause
-------

Icarus makes such a process sensitive to the whole vector and says so on every compile. The logic was correct.

3 Fix
-----

The carry is taken from ``coded[31]`` by a continuous assignment (``carry_in``) and the process reads that net.
