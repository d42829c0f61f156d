Design failures
===============

Reset overshoot with a fast gate bus
------------------------------------

The first loop trial at the typical corner (an exploratory deck, not a project bench) used a folded-cascode OTA whose output could source its whole 1 uA tail into the gate bus. The gate bus rose at about 8 V/us, M1 still carried tens of nanoamperes when the column reached the reference, and the photodiode went 37 mV above the level at which the column equals the reference. C_f could pull back only about 25 mV, so the column ended 8 mV high with the gate bus at its floor. This is the failure that the design review predicted for an untapered approach.

A second trial limited the pull-up by a 1 to 5 top mirror, so that the output sources at most about 0.2 uA (2 V/us on the gate bus). The overshoot stayed near 65 mV, because the input pair and the folding nodes recover slowly from full steering at these currents. The tapered approach still has to be built, with a fast first part and a limited pull-up that takes over near the reference.

Gate step too small for the charge that M4 injects
--------------------------------------------------

With a 3.5 um square step capacitor the gate bus fell by only 0.43 V at the end of reset, and M4 then lifted `rg` by 0.19 V as `rge_b` rose. The reset gate ended 0.1 V above the photodiode, so M1 conducted as the photodiode discharged and clipped the signal. The step capacitor is now 6 um square. The gate step is 0.86 V and `rg` ends 0.74 V below the photodiode at tt (settle bench).

Gate-bus headroom at the slow cold corner
-----------------------------------------

At ss_1v70_m20c the settle bench ends 19.3 mV short of the closed-loop level. The gate bus peaks 51 mV above its ceiling of VDD minus 0.15 V, because the follower needs about 0.6 V of gate-source voltage at 1.5 uA and the photodiode settles near 1.13 V. The fix is still open. Options are a lower reset level through a wider follower or less sink current, and output devices that swing closer to VDD.

Overshoot at the fast hot corner
--------------------------------

At ff_1v90_70c the photodiode overshoots its level by 18 mV and ends 2.48 mV high. The boost pair keeps sourcing current too close to the reference at this corner. The fix is still open.

Reset noise above its limit
---------------------------

The noise bench gives 23.4 e- at tt. About 143 uV of the 250 uV comes from below 100 kHz, where the flicker noise of the OTA input pair and folding sinks dominates. The fix is still open, with longer input and sink devices as the first step.

Cosimulation errors in the column bench
---------------------------------------

The column bench runs three frames (726 us) with the sequencer in Icarus. ngspice's Icarus shim reports about 90 time-reversal errors, each after ngspice rejected a time step that had already advanced Icarus. The sign-off then counts the run as void, although the run completes and reads all 16 levels in order at tt. Capping the time step at 20 ns removed the errors from a run of the same deck stopped at 20 us, but not from the full run, where the first error comes at 10.2 us. The cause is not found yet. The full-scale photocurrent of the column bench is 18 pA, because the photodiode node carries about 15 fF in all (noise bench), not the 11 fF that the 12 pA of the architecture assumes.
