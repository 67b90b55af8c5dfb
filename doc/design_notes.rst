Design notes
============

Parametric amplifier gain is low at tt
--------------------------------------

The residue path (``make residue``: clocks, sampler, sub-DAC, amplifier and
next-stage load at tt, vid 0.1 V, forced D = 0, trim code 16) should give a
differential residue of 0.40 V. Three sizings were run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - VBN, VBP
     - Residue, cycle 3 and 4
   * - 1
     - 31 anti-parallel trim pairs of 0.5 x 0.5 um a side, 20 fF fixed gate MIM
     - 0.72 V, 0.63 V
     - 0.15 V, 0.13 V
   * - 2
     - trim units cut to 0.42 x 0.15 um, fixed gate MIM removed
     - 0.74 V, 0.62 V
     - 0.26 V, 0.26 V
   * - 3
     - nMOS replica current raised (60 to 25 um of res_high_po), pMOS replica widened to 12 um
     - 1.05 V, 0.72 V
     - 0.20 V, 0.28 V

In attempt 1 the nMOSCAP gate rose only from 0.72 V to 0.92 V in phase a,
because the trim array (about 120 fF on a 70 fF MOSCAP) and the fixed gate load
swamp the collapse of the gate capacitance. Cutting the array (attempt 2)
doubled the gain, but OUT sat near 0.7 V because the pMOSCAP gate fell to
-0.45 V while the nMOSCAP gate reached only 1.0 V. Attempt 3 put OUT near VCMO
with the nMOSCAP gate at 1.71 V, but the residue still moves by 80 mV from one
cycle to the next, so the followers have not settled by the end of a. The fix
still open is to size the MOSCAPs for settling into the 0.4 pF load within a,
then set the replica overdrives for a small class-AB overlap at VCMO.

Shared output or split n and p outputs
---------------------------------------

Rule 3 of the headroom plan is not decided yet. One amplifier side was run at
tt with ideal switches in an exploration deck. A shared OUT settles slowly
where the n and p followers' targets overlap, because both then conduct and
the Cdeg capacitors sag. The pMOS target also follows VDD while the nMOS
target does not, so the overlap moves with supply. The headroom bench that
decides the choice is not written yet.

Switches at ss_cold
-------------------

benches/switches.sp was run at ss_cold. The bootstrapped sampling gate stays
at 89 to 95 ohm from 0.6 to 1.3 V and the bootstrapped top-plate reset at 41 to
46 ohm, with a peak gate-to-channel voltage of 1.52 V. The plain sub-DAC code
switches reach 1.6 kohm at VRDP and 1.1 kohm at VRDN. The run at ff_hot was not
made.
