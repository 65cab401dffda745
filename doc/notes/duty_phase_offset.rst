Duty loop result that moves with the comparator clock phase
===========================================================

1 Failure
---------

The design review asks that a sweep of the comparator's clock phase over one 2 GHz period, in eight steps, move the residual duty error by less than 0.1 % at tt and 50 % input. With the seven-bit corrector, the corrector bench's sweep (``duty_phase_shift``) found codes 64 and 65 at tt, a spread of 0.205 %, codes 64 to 66 at ff (0.326 %) and code 64 at every phase at ss. The code step is 0.18 to 0.29 %, so the row holds only if every phase finds the same code.

2 Cause
-------

Scratch runs of the bench's decision deck held each code near the crossing at tt from its own settled mean and read the detector's differential output over the last two comparator cycles. Its mean over time moved with the phase of the comparator clock against the 2 GHz clock, by -1.1 to +0.8 mV with 16 logic cycles a decision, which is -0.14 to +0.10 % of duty at 8.0 mV per 1 %. The shift was nearly the same in both swap states, so the two searches do not remove it, and it followed the phase as one period of a sine. The table below gives the steps that were taken to find where it arises.

=============================================  ========================  ==========================
Run (tt, codes 62 to 67, eight phases)         Mean shift against phase  Decisions near 50 % move
=============================================  ========================  ==========================
detector as built, 16 logic cycles a decision  -1.1 to +0.8 mV           yes
the same, 48 cycles a decision                 -1.2 to +1.6 mV           yes
second section at 2.5 kohm and 2.4 pF          -0.7 to +0.8 mV           yes
both resistors ideal                           -1.1 to +0.9 mV           yes
=============================================  ========================  ==========================

The first row is a uniform time average. The other three are averages over the simulator's time points, which give the comparator's edges more weight, and they show the same pattern. The whole bench with the duty loop at 32 settle cycles (a scratch copy of ``dcc_loop``) found codes 64 to 66 over the eight phases at tt, a spread of 0.407 %, so the loop's settle time is not the cause.

The detector is linear, so in a steady state its output mean equals the clock's mean unless a direct current flows into the comparator's inputs. The shift did not decay over 190 ns, did not change with ideal resistors and fell only by a quarter when the second section's impedance fell by four. It therefore most likely arises in the comparator's input stage, which would have to pass a small direct current that depends on where its edges fall in the 2 GHz period. The first section carries a ripple of about 3 mV at 2 GHz, and the comparator's kick of -84 and +53 mV of common mode reaches the gate nodes at each edge of the 250 MHz clock. The exact path inside the comparator was not found.

3 Fix
-----

None yet. The row stays open. The comparator is not part of the detector, so the fix belongs to its input stage, for example a sampling phase that does not overlap the kick or a kick small enough that the swap gates do not conduct outside their state. The duty error itself stays within 0.47 % at every corner and temperature end (``duty_error``), and no calibration was flagged.

With the eight-bit corrector the CI run of commit a38ab34 found code 128 at all eight phases at tt and 50 % input, so the row is met there. The offset itself was not changed, and it is still one to two steps of the eight-bit corrector.

With the synchroniser and the 38-cycle wait of the duty loop the row misses again. The phase point (``signoff sim signoff/cotbin.toml corrector --corner tt --samples 0 --at duty_in=50 --at comparator_phases=8``, schematic, 20 decisions a calibration) found codes 128 and 129 at 27 C, a spread of 0.1619 % with a step of 0.1761 % there, and codes 128 to 130 at -40 C (0.3051 %). At 105 C it found 128 and 129 (0.1803 %). One code step at tt is larger than the 0.1 % limit, so the row can hold only where no crossing falls near a code boundary, and the phase-dependent offset still decides that. The row stands in ``signoff/pending`` until the comparator's input stage or a gain stage ahead of it (DR-35) takes the offset down.

4 Cause found later
-------------------

The offset was an error of the replay, not of the comparator or the detector. Each replayed entry fed the clock's harmonics into the detector at a 50 ps step ceiling, and the comparator's clock edges set the time grid, so the integration error at the detector's output, about 1 mV, moved with the clock phase (the design note "Replayed decisions biased by their step ceiling"). Once the entries fed the detector the clock's mean and added the ripple at the comparator's pins, the CI rehearsal of commit 09e9a66 found code 129 at all eight phases at tt and 50 % input (schematic), and the row ``duty_phase_shift`` is met.
