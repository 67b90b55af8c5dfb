Corner crossings of the block benches
=====================================

The locked corners move every condition together. ss_cold pairs slow
transistors with 1.62 V, -20 C and high resistors and capacitors, and ff_hot
pairs fast transistors with 1.98 V, 85 C and low passives. The crossings split
those pairs, so that a block which works only because slow transistors always
come with a low supply shows up. They are defined in benches/crossings.toml,
which includes the locked limits and adds four corners with the locked
corners' reference levels (VCM 0.9 V, VCMO 1.2 V, VREFP 1.15 V, VREFN 0.65 V,
VRDP 1.45 V, VRDN 0.15 V).

The residue-path figures below were taken with 2 pF of Cdeg on the n
followers and the stronger bias of that design (IBN 17 uA, IBP 32 uA). The
present design has 6 pF and 13 and 24 uA, and its residue path was not rerun
at the crossings. The other blocks did not change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_1v98
     - ss
     - 1.98
     - -20
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high

The supply crossings keep the passives of their transistors' locked corner
and move only the supply. CI never runs the file, since it sits outside
signoff/. ``make crossings`` runs each block bench at each crossing with
``signoff sim benches/crossings.toml BENCH --corner NAME`` and leaves the run
in build/signoff/crossings_BENCH_NAME. One crossing takes 16 to 19 minutes
of CPU, about two thirds of it in the residue path.

Every figure below is from the schematic in a ``make crossings`` run. A figure
at a locked corner (tt, ss_cold, ff_hot) is marked as such and comes from
``signoff sim benches/crossings.toml BENCH --corner NAME`` on the same
schematic, unless it names another bench.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Bench (row in the limits)
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - clkgen (none)
     - works
     - works
     - works
     - works
   * - bias (none)
     - works
     - works, IBP out of compliance on the bench's load
     - works, IBP out of compliance on the bench's load
     - works
   * - strongarm (none)
     - works, 1 mV resolution 0.98 ns
     - works, 0.99 ns
     - works, 1.50 ns
     - works, 1.15 ns
   * - sampler (none)
     - works
     - works
     - works
     - works
   * - thresholds (threshold_yield)
     - holds the 40 mV bound, worst 6.5 mV
     - holds, worst 4.5 mV
     - holds, worst 2.5 mV
     - holds, worst 10.5 mV
   * - pamp (gain_trimmed)
     - holds, 4.014 at code 3
     - **fails**, 1.647 at code 30
     - **fails**, 1.388 at code 30
     - holds, 3.996 at code 6

The residue path is the only block that fails as a design. It trims to 4.00
at both crossings at 1.98 V and reaches no more than 2.07 at either crossing
at 1.62 V, as at ss_cold, where the gain is 2.35 at code 0 and 3.05 at code
31 (headroom bench). No row of the limits reads the clock generator, bias,
StrongARM or sampler benches.

Clock generator
---------------

Every phase edge is found at every crossing, and every gap between phases
stays open by 0.245 ns or more. The length of a, which sets the amplifier's
integration time, stays within 6.261 to 6.274 ns. At ff_hot_1v62 that is 7 ps
past the 6.264 to 6.267 ns of the locked corners, worth about 0.1 % of gain
at the residue path's 8 % for 0.5 ns. The bench does not measure the
flip-flops' overshoot above VDD, which stays open.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - a length (ns)
     - 6.2615
     - 6.2743
     - 6.2639
     - 6.2647
   * - ac length (ns)
     - 6.2657
     - 6.2955
     - 6.2632
     - 6.2823
   * - p length (ns)
     - 6.293
     - 6.305
     - 6.309
     - 6.287
   * - s and se length (ns)
     - 11.02, 10.52
     - 10.93, 10.42
     - 10.50, 9.84
     - 11.16, 10.72
   * - l and d length (ns)
     - 12.51, 12.58
     - 12.52, 12.59
     - 12.52, 12.61
     - 12.52, 12.56
   * - Smallest gap (ns)
     - 0.317 (ac to s)
     - 0.312 (se to s)
     - 0.384 (se to s)
     - 0.245 (ac to s)
   * - d fall after a fall (ps)
     - 24.7
     - 5.3
     - 42.1
     - 5.3
   * - l rise after se fall (ps)
     - -64.9
     - -67.4
     - -105.2
     - -49.9
   * - Largest complement skew (ps)
     - 25.8 (se fall)
     - 14.8 (p rise)
     - 28.9 (se fall)
     - 16.3 (a rise)
   * - Slowest 10 to 90 % edge (ps)
     - 152.4 (l)
     - 175.5 (se)
     - 215.0 (l)
     - 148.1 (se)
   * - Power with the bench's loads (mW)
     - 0.517
     - 0.351
     - 0.337
     - 0.554

Bias cell
---------

The cell starts at every crossing, and IBN behaves as at the locked corners.
It stays within 2.2 % of proportional to temperature, moves by 0.4 % or less
for 0.1 V at its output and by 0.8 % or less between 1.62 and 1.98 V.

IBP does not. At both crossings at 1.62 V its current moves by 17.7 and
28.3 % when the output node is moved by 0.1 V, against about 1 % at 1.98 V.
This points to the eight plain nMOS sinks leaving saturation under the
bench's 4/1 pMOS diode load. ss_cold does the same (21.9 %), which makes it a
1.62 V effect rather than a crossing one. The bench's PTAT error
(ptat_err_pct, the worse output) is IBP's, 7.1 to 8.6 % at the crossings and
7.4 to 8.1 % at tt, ss_cold and ff_hot. The 1.2 % quoted in the design notes
holds for IBN only. In the amplifier IBP feeds the 64/2 p replica from VRDP,
and its node sits at VBP (0.14 to 0.37 V in the residue-path runs below)
rather than under a diode from VDD. This bench does not show whether the
amplifier's IBP is in compliance.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - IBN, IBP, supply (uA)
     - 12.25, 32.21, 15.87
     - 24.70, 41.38, 31.39
     - 19.89, 34.70, 25.22
     - 15.50, 30.27, 20.07
   * - Start-up to 1 % (ns)
     - 923
     - 514
     - 600
     - 816
   * - Change for 0.1 V at the output, IBN and IBP (%)
     - 0.07, 1.08
     - 0.27, 17.66
     - 0.39, 28.32
     - 0.04, 0.79
   * - Change from 1.62 to 1.98 V, IBN and IBP (%)
     - 0.03, 11.4
     - 0.003, 16.0
     - 0.71, 47.0
     - 0.04, 4.1
   * - IBN PTAT error at -20 and 85 C (%)
     - -1.12, -1.18
     - -1.13, -1.22
     - +0.01, -2.13
     - -1.46, -0.90
   * - IBP PTAT error at -20 and 85 C (%)
     - +6.21, -8.60
     - +7.09, -8.12
     - +8.37, -8.24
     - +4.98, -7.09
   * - Settling after a 0.1 V supply step, down and up (ns)
     - 591, 569
     - 812, 809
     - 869, 851
     - 497, 483

StrongARM comparator
--------------------

The block deck drives one comparator on the tap model (62.5 mV through the
ladder's 4 kohm and 1 pF). A second comparator sits on the same tap with its
reference crossed over, as the sub-ADC pairs them on each tap, and always
decides high. The deck runs three transients from power-up:

1. A coarse staircase of 1 mV a cycle from 32.5 mV finds the first level that
   decides high. The same run gives the register delay, the kickback and the
   search power.
2. A fine staircase of 0.1 mV a cycle covers 1 mV either side of the coarse
   threshold, after five cycles at its bottom step. The threshold is taken
   halfway between the first level that decides high and the one before it,
   so it is known to 0.05 mV.
3. The input toggles by +1 mV and -1 mV about that threshold. The resolution
   time is read from l's rising edge to Q's rise (+1 mV, cycle 6) and to QB's
   rise (-1 mV, cycle 7). Each output edge is searched only from its own l
   edge to the end of that cycle, so a cycle that does not decide fails the
   run rather than finding a later edge. Cycles 8 and 9 repeat the pair and
   agree to 0.1 ps or better at every corner.

The deck stops at the first search that finds no decision, and prints no
figure that rests on it. The offset is the threshold less 62.5 mV, read from
the levels of the input sources. The old deck read the input pins at Q's
edge, where the kickback had moved them, and so quoted -2.3 to -4.5 mV.

Neither the cell nor the bench holds a kit resistor or capacitor, so
ss_cold_rc_low gives ss_cold's figures and ff_hot_rc_high gives ff_hot's
(the runs at ss_cold and ff_hot match them in every digit printed).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Offset, no mismatch (mV)
     - -3.25
     - -2.05
     - -2.95
     - -3.15
   * - 1 mV resolution time, up and down (ns)
     - 0.976, 0.973
     - 0.977, 0.988
     - 1.412, 1.499
     - 1.154, 0.787
   * - Latch to registered code (ns)
     - 3.32
     - 3.20
     - 2.92
     - 3.38
   * - Kickback on the tap, peak and sampled (mV)
     - 1.52, 0.150
     - 1.50, 0.152
     - 1.58, 0.166
     - 1.56, 0.144
   * - Power, offset search and toggling (uW)
     - 13.7, 19.3
     - 10.7, 14.6
     - 9.5, 13.1
     - 16.4, 24.7

At the locked corners the same deck gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (locked)
     - ss_cold (locked)
     - ff_hot (locked)
   * - Offset, no mismatch (mV)
     - -2.65
     - -2.95
     - -3.15
   * - 1 mV resolution time, up and down (ns)
     - 0.941, 0.952
     - 1.412, 1.499
     - 1.154, 0.787
   * - Power, offset search and toggling (uW)
     - 12.0, 16.6
     - 9.5, 13.1
     - 16.4, 24.7

Every figure in this section is from the schematic, in runs of ``signoff sim
benches/crossings.toml strongarm --corner NAME`` made one corner at a
time (build/signoff/sa_NAME), not in a ``make crossings`` run. The toggling
power now includes the decisions flipping every cycle, and the kickback comes
from the comparator under test on its staircase and its partner deciding
high.

At ff_hot the up decision is 0.37 ns slower than the down one, where
elsewhere the two agree within 0.09 ns. Check runs of the ff_hot deck in plain
ngspice, outside signoff and without its start-up file, moved the toggle to
+2 and -2 mV (0.78 and 0.79 ns) and to +0.5 and -0.5 mV (0.86 and 0.79 ns).
The down time hardly follows the overdrive, which suggests that the toggled
input sees a threshold other than the staircase's, as if the comparator
remembered earlier decisions. The cause is not yet found, and until it is the
ff_hot up figure is a 1 mV resolution time only about the staircase's
threshold.

Sampler and sub-DAC
-------------------

The forced-code transfer works at every crossing. The transfer errors stay
under 0.02 % of a code step and the bottom plates are settled to 133 uV or
better 3.5 ns into d. Note that the deck chooses the replica levels VBN and
VBP from VDD alone (0.74 and 0.40 V below 1.7 V, 0.60 and 1.00 V above 1.9 V,
the latter marked in the deck as estimates). The supply crossings therefore
run with the other corner's levels, and no crossing uses the amplifier's own
VBP (0.14 to 0.37 V in the residue-path runs). The pedestal and common-mode
figures follow those levels.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - VBN and VBP used by the deck (V)
     - 0.60, 1.00
     - 0.74, 0.40
     - 0.74, 0.40
     - 0.60, 1.00
   * - Attenuation, n and p top plates
     - 0.832, 0.833
     - 0.788, 0.787
     - 0.786, 0.785
     - 0.834, 0.835
   * - Worst transfer error (% of a code step)
     - 0.018
     - 0.016
     - 0.017
     - 0.018
   * - Common-mode change, n and p (mV)
     - 12.2, 10.0
     - 11.7, 13.8
     - 10.0, 12.8
     - 13.0, 11.4
   * - Reset pedestal, n and p (mV)
     - -11.9, -9.8
     - -11.6, -13.7
     - -9.9, -12.7
     - -12.9, -11.3
   * - Bottom-plate settling (uV)
     - 133
     - 53
     - 72
     - 88
   * - Power of one copy (uW)
     - 166
     - 126
     - 119
     - 178

Thresholds
----------

signoff sim takes ``--samples 0`` or two samples and more, so ``make
crossings`` runs the thresholds bench once, with ``--samples 0``, which leaves
mismatch out. The figures are therefore the systematic errors, each read to
the bench's 2 mV bracket. Every comparator threshold and sub-DAC level lies
within the row's 40 mV at every crossing, with at least 29.5 mV left for
mismatch. The row itself (40 samples at ss_cold, 97.5 %) is not judged by
these runs. ff_hot_rc_high is the worst corner seen, 2 mV past tt and
ss_cold (8.5 mV each), while ff_hot gives 4.5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Comparator errors 1 to 6 (mV)
     - -6.5, -3.5, -2.5, +2.5, +3.5, +6.5
     - -4.5, -1.5, -0.5, +0.5, +1.5, +4.5
     - -2.5, +0.5, -0.5, +0.5, +1.5, +2.5
     - -10.5, -7.5, -2.5, +2.5, +7.5, +10.5
   * - Worst sub-DAC level error (mV)
     - 0.11
     - 0.07
     - 0.07
     - 0.15
   * - Within 40 mV, worst error (mV)
     - 1, 6.5
     - 1, 4.5
     - 1, 2.5
     - 1, 10.5

Residue path
------------

The pamp bench runs the residue path at the mid-scale forced code, searches
the trim code closest to a gain of 4.00 and reads the amplifier's nodes at
that code. Its trimmed gain is judged here against gain_trimmed's 3.94 to
4.06, the same bounds as the amplifier's own row. The binary search of these
runs assumed that the gain rises with the code, so where the gain falls it
ran to the top codes and never tried those below 16 (the search has since
changed, see the design notes, section Trim search in fewer runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Trim code, gain
     - 3, 4.0142
     - 30, 1.6466
     - 30, 1.3878
     - 6, 3.9956
   * - Gains on the search (code: gain)
     - 1: 3.9121, 2: 3.9565, 4: 4.0460, 8: 4.2303, 16: 4.5765
     - 16: 2.0719, 24: 1.8180, 28: 1.7099, 31: 1.6027
     - 16: 1.5070, 24: 1.4366, 28: 1.4008, 31: 1.3853
     - 4: 3.9414, 5: 3.9696, 7: 4.0201, 8: 4.0453, 16: 4.1993
   * - Settle check (mV)
     - 0.802
     - 0.005
     - 0.038
     - 0.289
   * - Output offset (mV)
     - 0.0002
     - 0.0001
     - -0.0004
     - 0.0000
   * - Gate ratio, n and p
     - 6.59, 7.44
     - 2.79, 4.04
     - 7.75, 0.84
     - 6.15, 6.95
   * - OUT common mode at the end of a (V)
     - 1.153
     - 1.202
     - 0.718
     - 1.261
   * - Cdeg sag (n) and rise (p) (mV)
     - 76, 92
     - 245, 208
     - 39, 143
     - 112, 91
   * - Highest n gate, lowest p gate (V)
     - 1.737, -0.425
     - 1.952, -0.361
     - 1.621, -0.635
     - 1.791, -0.269
   * - VBN, VBP (V)
     - 0.727, 0.191
     - 0.734, 0.301
     - 0.775, 0.144
     - 0.674, 0.365
   * - Carry-over, same input after inputs of -0.125 and +0.125 V (mV)
     - 0.04
     - 0.09
     - 9.89
     - 0.19
   * - Gain change for a 0.5 ns shorter a (%)
     - -8.17
     - +3.67
     - -3.76
     - -7.34
   * - Simulations, CPU (s)
     - 10, 779
     - 9, 612
     - 11, 755
     - 10, 660

At ff_hot_1v62 Cdeg, charged to VDD, sags by 245 mV to 1.38 V during a while
OUT's common mode stays at 1.20 V. The n follower that drives OUT up then ends
a with about 0.1 V across it and leaves saturation. Its gate ratio falls to 2.79 (6.2 to 6.6 at 1.98 V), and a set
trim unit raises OUT's common mode with its current, so the gain falls as the
code rises. This is the trim's open failure of the n follower's headroom,
made worse by the low supply.

At ss_cold_rc_low the p current outweighs the n current, as at ss_cold. The
low resistors raise the bias currents (IBN 19.9 uA against 12.3 uA at
ss_cold, bias bench) and pull VBP down to 0.14 V (0.18 to 0.20 V at ss_cold,
headroom bench). OUT's common mode ends a at 0.72 V, against about 0.9 V at
ss_cold, and the p gates fall to -0.63 V, where their isolation switches'
junctions conduct. The p gate ratio drops to 0.84, and the residue of one
input moves by 9.9 mV with the sign of the residue before it.

Both failures point to the separate outputs chosen in the design notes
(Headroom, Shared OUT at VCMO). An n follower on a low output keeps its drain
headroom at 1.62 V, and OUT's common mode no longer rests on the balance of
the n and p charge.
