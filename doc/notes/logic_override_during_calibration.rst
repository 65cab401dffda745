Override during a calibration loaded a wrong code
=================================================

1 Failure
---------

Override set while a search runs made the search read the written code at the decisions it covered, and the search still finished with done set and no flag. Held for 41 cycles over one decision of the corrector search at ss, 27 C and 55 % input, it left DCC 82 with no flag, and held over one decision of the termination search it left TERM 23 (DR-40). A clean start at the same point finds TERM 21 and DCC 100, so the corrector was 18 codes off, 3.1 % of duty at the model's 0.173 % a code at ss. These codes come from the logic bench's cases "override in the termination search" and "override in the corrector search", run through ``benches.logic`` on the RTL of commit ab6a9a0 with the present testbench (model tables, RTL in Icarus). A start written with override already set failed both loops there, because both searches read the written codes throughout.

2 Cause
-------

Override switched the codes at the pins and froze tracking, but the searches did not see it. The replica and the detector then settle on the written code, and every decision taken while override is set, or within the loop's settle count after its release, answers for that code instead of the probe. The search has no way to tell such a decision from a real one, and a wrong decision on a high bit moves the trip code by many codes while the separation of the two trip codes can stay inside its limit.

3 Fix
-----

The sequencer now treats override in TERM_CAL or DUTY_CAL as an abort of the search in progress that fails it. It registers the abort with ``abort_fails`` one cycle after it sees override, and the loop loads its fallback code, sets its fail flag and gives its finish one cycle later, while a decision taken on the written code needs at least three more cycles through the synchroniser and the decision register. The flag travels on the data of the loop's existing abort branch, so the decision's path through the branch priority, which sets the setup margin at the slow corner, gains no condition. The sequence then goes on as after any failed calibration, so a search that starts while override is still set fails too, and bring-up ends in DATA with done set and the flags readable. A start or enable going low keeps its abort without a flag.

The logic bench covers it with three cases at ss, 27 C and 55 % input: override written with the start (both loops flagged, TERM 15 and DCC 128), held for 11 cycles over the second bit of the swapped termination search (both loops flagged, because the corrector starts under it), and held for 41 cycles over the second bit of the swapped corrector search (TERM 21, DCC 128 flagged). ``sequencer_tb`` checks the abort in every state and against a start and enable low, ``cal_search_tb`` checks an abort with and without the flag, and a planted fault that ignores override in the sequencer must fail the bench's override cases.
