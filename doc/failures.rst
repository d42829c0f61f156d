Design failures
===============

Reset overshoot with a fast gate bus
------------------------------------

The first loop trial at the typical corner (an exploratory deck, not a project bench) used a folded-cascode OTA whose output could source its whole 1 uA tail into the gate bus. The gate bus rose at about 8 V/us, M1 still carried tens of nanoamperes when the column reached the reference, and the photodiode went 37 mV above the level at which the column equals the reference. C_f could pull back only about 25 mV, so the column ended 8 mV high with the gate bus at its floor. This is the failure that the design review predicted for an untapered approach.

A second trial limited the pull-up by a 1 to 5 top mirror, so that the output sources at most about 0.2 uA (2 V/us on the gate bus). The overshoot stayed near 65 mV, because the input pair and the folding nodes recover slowly from full steering at these currents. The tapered approach still has to be built, with a fast first part and a limited pull-up that takes over near the reference.
