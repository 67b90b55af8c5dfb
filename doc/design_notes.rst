Design notes
============

Parametric amplifier gain collapses with the trim array
------------------------------------------------------

The first residue-path run at tt (``make residue``, vid 0.1 V, forced D = 0,
trim code 16) gave 0.13 V of differential residue against the ideal 0.40 V.
The nMOSCAP gate rose only from 0.72 V to 0.92 V in phase a, while the pMOSCAP
gate fell by 0.74 V. Cause: the CGSext array has 31 anti-parallel unit pairs of
0.5 x 0.5 um a side, about 120 fF on a 16 x 0.5 um MOSCAP of about 70 fF, so the
off units and the fixed 20 fF gate load swamp the collapse of the gate
capacitance. The nMOS replica also gave VBN 0.72 V where the exploration wanted
about 0.9 V. Fix, not yet made: size the array from a first gain sweep (a few
percent of the MOSCAP per LSB), drop the fixed gate load, and set the replica
overdrive from the gate rise needed to bring OUT to VCMO.

Shared output or split n and p outputs
---------------------------------------

Rule 3 of the headroom plan is not decided yet. Runs of one amplifier side with
ideal switches at tt showed that a shared OUT settles slowly where the n and p
followers' targets overlap, since both then conduct and the Cdeg capacitors
sag, and that the pMOS target follows VDD while the nMOS target does not. The
headroom bench that decides the choice is not written yet.
