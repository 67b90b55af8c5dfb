Design notes
============

Each entry is a design failure met while building the stage, with its cause
and the fix. Figures are from the schematic at tt unless a corner is named,
and each names the run that gave it.

Amplifier regime
----------------

The amplifier is built as a dynamic integrating amplifier. With its gates
isolated, each follower holds its sampled gate-source voltage, so OUT
integrates the difference of the n and p channel currents for the length of
a. The gain is about (gm_n + gm_p) * att * Ta / Cout, and it rises with the
length of a rather than settling. We size for about 60 mV of overdrive in
phase a, where the n and p currents of a side difference almost linearly.

The sizes came from an exploration deck of the two sides with ideal-level
gate drives (not part of the project). Its main findings:

.. list-table::
   :header-rows: 1

   * - Case (tt unless named)
     - Gain at vid 0.1 V
     - Note
   * - 8/1 and 16/1, p channel sampled at VDD, replicas on PTAT currents
     - 4.85
     - 1.62 V: 2.36, 1.98 V: 1.89 with OUT's common mode at 0.79 V
   * - same, p channel sampled at a fixed level
     - 4.53
     - 1.62 V: 4.18, 1.98 V: 4.66; -20 C and 85 C within 0.4 %
   * - 1 fF from each gate to ground
     - -12 % a femtofarad
     - why every fixed capacitance on a gate counts
   * - ideal CGSext, n gate or p gate
     - -0.2 % and -0.27 % a femtofarad
     - too weak to trim over 30 % with a small array

p channel sampled at VDD
~~~~~~~~~~~~~~~~~~~~~~~~~

With the pMOSCAP channel sampled at VDD, its source steps by VDD - VCMO into
a, and the part of that step not bootstrapped by the gate moves the p
overdrive with the supply. The gain fell to 2.4 at 1.62 V. The p channel now
samples at VRDP (1.45 V), which does not follow VDD, and the p replica's
source sits on VRDP too. A plain pMOS conducts at 1.45 V at every corner, so
those switches need no bootstrap. The n drain still steps to Cdeg at VDD, so
the gain keeps about -8 % and +3 % at the supply ends.

CGSext trim through the sampled charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first array switched each unit's free node t to the source only, and left
it floating when off. Its range was 2 to 8 % and the array cost 15 to 25 % of
gain, because an off unit's floating node couples the gate to the switch's
gate line. In the array as built, every unit joins the follower's source in a
(a true CGSext). While sampling, a set bit holds t at the source's level, so
the unit samples charge like its MOSCAP, and a clear bit holds t at the
gate's reset level (VBN or VBP), so it samples none. The trim then acts on the
overlap current, as the plan's fifth study found. No t node floats. A set bit
raises the gain, so code 31 has every unit charged.

With main MOSCAPs of 16/1 the minimum units gave +117 % from code 0 to 31.
At 16/2 and 32/2 the range fell to about 30 %.

Trim not monotonic
~~~~~~~~~~~~~~~~~~

A bit drawn as one device of 2^k unit widths falls in another model bin than
the unit. Codes 7 and 8 gave 3.70 and 4.32 while code 16 gave 4.00 (pamp
deck at tt). Each bit is now 2^k fingers of the unit, which keeps the unit's
bin: the gains read 3.36, 3.53, 3.67, 3.70, 4.00 and 4.34 at codes 0, 4, 7, 8,
16 and 31.

Trim code a conversion late
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residue path's trim lines followed the input staircase, which steps 3 ns
after each sample. The units take their charge when the gates are isolated at
a's rise, a quarter after the sample, so each code reached the conversion
before its own. The trim bench's last settling conversion at ss_cold was
therefore amplified at the next code and read 36 mV off the others, and the
bench failed its settle check. Each code's pair also mixed two codes, which
read the largest step at tt as 1.15 % where the fixed bench reads 1.22 %. The
trim lines now step one conversion ahead of the inputs, and the trim bench
settles at its first code, since its first pair read 3 % high after a run
settled at code 31.

Gate budget
~~~~~~~~~~~

benches/gate_budget.py takes each device's capacitance seen from the gates of
side P at its operating point (ngspice's device outputs, with the overlap from
an AC run at the same point), at the end of s and at the end of a, from a
residue-path run at trim code 16, tt. Cgd* is the drain part, the fixed part
and the part of the source's share that the follower does not bootstrap
((1 - a) Cgs for a follower gain a).

.. list-table::
   :header-rows: 1

   * - Gate
     - C total in s (fF)
     - of it, trim units
     - Follower gain a
     - Cgd* in a (fF)
     - Ap predicted
     - Ap simulated
   * - n
     - 261
     - 32
     - 0.88
     - 49
     - 5.3
     - 6.7
   * - p
     - 463
     - 48
     - 0.86
     - 58
     - 7.9
     - 7.9

On the n gate, Cgd* is 47 % the MOSCAP's capacitance to its drain and 42 %
the unbootstrapped share of Cgs. On the p gate it is 79 % the unbootstrapped
share. The trim units and the isolation switch put under 5 fF on fixed nodes.
The n prediction misses by 21 % because the n follower enters triode at an
input of -0.1 V: its drain sits 0.2 V above its source with Cdeg sagged to
1.58 V, and its drain capacitance rises from 4 fF to 42 fF. The n and p
ratios differ by 17 %, against the plan's 10 %. Both stay open; more Cdeg
would keep the n follower saturated.

Only the rising output integrates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A residue-path run at tt, code 0, with inputs of -0.1 and +0.1 V (residue
path deck, side P's nodes saved) shows how the pair works in a. When ac
joins the sources to OUT, the n sources come up from VSS and the p sources
down from VRDP, and OUT's common mode falls from 1.18 V to about 0.96 V. At
zero input the n and p currents then balance, and OUT moves by 7 mV over a.
With a signal, the output that must rise does so at a near constant rate
(0.39 V over 5.5 ns, about 40 uA into 0.6 pF), while the output that should
fall stays within 7 mV of 0.96 V, as at zero input. The differential residue
is therefore made by one n follower a side, and the common mode follows the
residue's size. Three things follow from it:

- The rising n follower's drain is Cdeg, which sags by 140 mV in a, so the
  follower ends a with 0.2 V across it and leaves saturation at the top of
  the swing. This is the compression that the stage's fit finds (cubic term
  -21 V^-2, 8 % at a residue of 0.5 V) and that keeps THD at 38.7 dB.
- The p gates sit at -0.29 V at zero input, because OUT's common mode
  settles near 0.96 V, so their isolation switches conduct a little.
- The shared OUT cannot be pre-charged to hold VCMO: the charge of the
  sampled channels sets it.

This is the measured basis of the separate-outputs choice in the headroom
section below. It stays open.

Trim range lost to the n follower's headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim was recorded four times on the pamp deck at tt, each at codes 0, 16
and 31 (gain at an input of +-0.1 V):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Codes 0, 16, 31
     - OUT common mode
   * - 1. units switched to the source only, off units floating (exploration)
     - range 2 to 8 %
     -
   * - 2. charge trim, each bit one device of 2^k unit widths
     - not monotonic (codes 7 and 8: 3.70 and 4.32)
     -
   * - 3. bits as fingers; IBN 13 uA, p replica 16/2 at 8 uA
     - 3.36, 4.00, 4.34
     - 1.14 to 1.18 V
   * - 4. IBN 17 uA, p replica 64/2 at 32 uA (for settling and VCMO)
     - 4.03, 4.07, 3.62
     - 1.19 to 1.26 V
   * - 4 with 6 pF of Cdeg on the n followers
     - 4.24, 4.59, 4.43
     - 1.20 to 1.31 V
   * - 5. 6 pF of Cdeg on the n followers, IBN 13 uA, IBP 24 uA
     - 3.70, 4.29, 4.49 (trim bench in the whole run)
     -

With the stronger bias the gain stops rising with the code: the n follower
that drives OUT up enters triode against its sagging Cdeg, and a set unit
raises OUT's common mode as well as its current. More Cdeg moved the ceiling
up but not the slope. The trim rows stay pending; the next step is to keep
the n follower saturated at the top of the swing (Cdeg and its supply switch)
and to balance the n and p units so the common mode holds over the codes.

Attempt 5 is the design as built. The 6 pF Cdeg keeps the rising n follower
out of triode, and the weaker bias brings code 0 under 4.00 at tt. The
compression at an input of 0.1 V against 0.025 V fell from 4.0 % to 0.6 % at
code 0 (residue-path runs at tt, scratch decks). The whole run of ``make
check`` in a clean clone after the trim-line fix below gives, on the
schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code found, its gain (trim bench)
     - 7, 3.991
     - 31, 3.729
     - 0, 4.475
   * - Largest step (limit 1.5 %)
     - 1.22 %
     - 2.79 %
     - 1.10 %
   * - Range margin (limit 0 %)
     - 7.45 %
     - -6.76 %
     - -11.88 %
   * - THD at 0.8 Vppd (limit 42 dB)
     - 50.3 dB
     - 32.2 dB
     - 52.2 dB
   * - Stage residue error (limit 2 % FS)
     - 0.78 %
     - 6.92 %
     - 6.09 %

So the trim rows and THD hold at tt, and the corners still lie outside the
trim's reach. At ss_cold the trim spans 2.34 to 3.73, and at ff_hot only
4.48 to 4.80, so the gain over the corners and codes runs from 2.3 to
4.8. No trim of this kind covers that spread while it keeps its steps under
1.5 %. The plan's other bias, a servo from a master copy of the pair that
holds the gain to a capacitor ratio, was not attempted.

Bias
----

Top-plate reset bootstraps drained VBN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sampler's bootstrapped reset to VBN charged its 1 pF boost capacitor's
bottom plate from VBN every cycle, about 27 uA, and VBN fell from 0.69 V to
0.43 V. VBN (about 0.7 V) and VBP (about 0.25 V) are low enough for a plain
nMOS on se, so the reset bootstraps were removed.

Isolation bootstrap with an off level of VBN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With its gate at VBN, the bootstrap's follow and hold devices conducted from
their grounded bottom plate, so the top plate leaked. The gate isolation now
uses a plain nMOS driven between VDD and VBN (n side), which gives it at
least 0.9 V of drive at ss_cold, and the bootstrap's bottom plate rests on its
off level.

Start-up taken for settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At zero input both outputs drift alike, so a settle check on OUTP - OUTN
passed (0.001 mV) while VBP was still moving 40 mV over eight conversions
and the residue at 0.1 V moved by 50 mV. The check now takes each output
alone. VBP's drift came from its network's slow recovery: the p replica is now
64/2 at 32 uA, and the residue settles within 1 mV in six conversions from the
benches' start (pamp deck at tt, D = 0 and D = +1).

p gate below ground
~~~~~~~~~~~~~~~~~~~

When the next stage's switch and the OUT switches open, their gate charge
pulls OUT down by up to 0.8 V. A floating p gate follows its source and fell
to -0.77 V, where the isolation switch's junction conducts and changes the
gate's charge by an amount that follows the residue. The p gates now rejoin
their top plates at a's fall, which removed that fall, and the n gates rejoin
only once their channels are back on their rails, so they do not kick their
top plates. Within a, the p gate still reaches -0.38 V at an input of +0.1 V
(gate budget run below), because its ratio of about 7.9 lies well above the
n gate's. This stays open: the fix is a lower p ratio or a lower VBP.

OUT shorted to a rail
~~~~~~~~~~~~~~~~~~~~~

The channels returned to their rails on ac's fall while the bootstrapped OUT
switches were still on, which shorted OUT to VSS. The rail phase now turns on
through a slow edge.

Bootstrap bottom plate at turn-off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bootstrap grounded its bottom plate while the follow device still tied it
to IN, which pulls a high-impedance IN such as OUT down. A second, late ground
device now waits for a slow copy of phb.

IBP compliance
~~~~~~~~~~~~~~

VBP sits near 0.25 V, below a cascode's compliance, so the IBP units are
plain mirrors.

Bias cell
~~~~~~~~~

The self-biased PTAT cell (motra_bias) did not start at first, because its
kick device tied VP to VN while every cascode was off; it now pulls VP and VPC
down. An uncascoded core mirror gave 3.5 % from 1.62 to 1.98 V, 0.1 %
cascoded. The resistor's drift left the current 2 to 5 % short of
proportional to temperature, which unequal pair geometry corrects (within
1.2 % at tt, ss_cold and ff_hot, benches/bias_block.sp). That correction rests
on the kit's fitted threshold drift over size, and mismatch was not
characterised.

Gain over temperature
~~~~~~~~~~~~~~~~~~~~~

The tempco bench (tt, code found at 27 C, schematic, each run alone) was run
three times:

.. list-table::
   :header-rows: 1

   * - Design
     - Gain at -20, 27, 85 C
     - Deviation from 4.00
   * - 2 pF Cdeg, IBN 17 uA, IBP 32 uA
     - 4.09, 4.03, 3.62
     - 9.5 %
   * - 6 pF Cdeg on the n side, IBN 13 uA, IBP 24 uA (as built)
     - 3.98, 4.00, 3.81
     - 4.7 %
   * - as built, branch B of the PTAT core at 3.6/4.3 in place of 2.9/3.9
     - 3.93, 3.99, 3.83
     - 4.3 %

The third row steepens the cell's current from 1.180 to 1.202 times its
27 C value at 85 C, and from 0.834 to 0.814 times at -20 C (bias block deck
at tt). The gain at 85 C rose by only 0.4 %, and the gain at -20 C fell by
1.4 %, so the hot loss does not come from the current alone. The cell was
left as it was. The row stays open at 4.7 %.

Clock generator
---------------

Three failures were met in motra_clkgen (benches/clkgen_block.sp):

- Long delay inverters kicked their own slow nodes to 2.6 V and -0.8 V. Short
  long-channel devices into small MIM loads fixed it.
- The counter's dynamic output floated 0.45 V above VDD through the slave's
  clock feedthrough. Weak keepers fixed it. The phase flip-flops still show
  0.15 to 0.2 V above VDD at ff_hot, above the 1.98 V device rule: open.
- Unequal rise and fall paths moved a's length by up to 42 ps over corners.
  Wider pMOS drivers and ac through four equal inverters hold a within
  6.264 to 6.267 ns.

Its power is 0.43 mW at tt with the bench's loads, above the 0.25 mW planned.

Overlap current over its bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench (at 85 C, code 16) reads the followers' currents at the end
of a as 39 to 63 uA (n) and 27 to 37 uA (p), against the plan's bound of
about 25 uA, and the n and p currents differ by 1.4 to 1.8 times. The noise
estimate still holds at 232 to 262 uVrms, because OUT's capacitance in a is
0.54 to 0.65 pF rather than 0.45 pF. This stays open with the trim work,
since both follow the replica currents.

Thresholds
----------

Without mismatch at ss_cold the outer comparators' thresholds land 6.5 mV
outside their ideals, likely because the StrongARM's signal pair works near
0.9 V and its reference pair at the tap voltages. This is not in the
threshold budget; moving the outer taps inward by about 2 % would cancel it.
A ramp with a 0.5 ns step cap once let a code flip-flop miss a's edge in the
simulation (one sample at 102.5 mV); the ramps now cap the step at 0.2 ns.
The plain top-plate reset leaves about 3 mV of the last conversion at 0.8 V
at ss_cold, so VBN and VBP must stay near their present 0.7 V and 0.25 V.

Comparator kickback in the sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole stage at tt gave a residue error of 2.25 % FS, worst in the
D = +-3 regions, while the residue path (forced code, no comparators) met its
gain. A fit of the 100 residues against the ideal separated three parts: a
compression of the amplifier (cubic term -21 V^-2, about 8 % at a residue of
0.5 V), a timing offset of about 40 ps, and an error of -3.0 mV in the
residue for each code step. Held DC inputs gave the last one exactly: -3.1 mV
at D = +1 and -9.1 mV at D = +3, with x = 0. Its cause was the comparators'
latch clock, which rose on the same CLK edge on which se opened the top-plate
resets. The input pairs' kickback, whose sign follows each decision, reached
the bottom plates through the input while the top plates were still closing.
Each comparator now delays l by two inverters (about 0.13 ns after se's fall
at tt), and the held inputs give +1.1 mV at D = +3 and +0.4 mV at D = +1
(stage deck, DC input, tt).

Headroom
--------

The headroom bench (``make headroom``) runs the residue path at the
mid-scale code at trim codes 0 and 31: ten zero-input conversions, then held
inputs of +0.125, -0.125, -0.125 and +0.125 V. It reads the 404 MOSFETs of
the amplifier, its trim lines, the bias cell and the seven bootstraps, and
prints each one's peak |Vgs|, |Vgd| and |Vds| over the four input
conversions, with the time it spends over 1.98 V. The figures are from the
schematic with VCMO = 1.2 V, one headroom bench run a corner, code 0 / code 31,
before the comparator clock delay (which does not touch these devices).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Residue at +-0.125 V input (V)
     - 0.487 / 0.442
     - 0.29 / 0.38
     - 0.501 / 0.382
   * - Settle check (mV)
     - 0.35 / 0.09
     - 0.10 / 0.08
     - 0.06 / 0.01
   * - Highest n gate (V)
     - 2.22 / 2.29
     - 1.87 / 1.98
     - 2.35 / 2.39
   * - Lowest p gate (V)
     - -0.45 / -0.40
     - -0.57 / -0.62
     - -0.42 / -0.37
   * - OUT at the end of a, high and low (V)
     - 1.44, 0.91 / 1.47, 0.99
     - 1.07, 0.74 / 1.10, 0.69
     - 1.57, 1.03 / 1.56, 1.14
   * - n follower Vds at the end of a, OUT high (V)
     - 0.14 / 0.07
     - 0.46 / 0.39
     - 0.11 / 0.08
   * - p follower Vds at the end of a, OUT low (V)
     - 0.79 / 0.79
     - 0.65 / 0.56
     - 0.86 / 0.90
   * - VBN, VBP (V)
     - 0.719, 0.250 / 0.729, 0.237
     - 0.726, 0.195 / 0.738, 0.183
     - 0.724, 0.309 / 0.733, 0.298
   * - Sampled Vgs - Vth, n and p (V)
     - 0.16, 0.14 / 0.18, 0.16
     - 0.10, 0.11 / 0.11, 0.13
     - 0.24, 0.18 / 0.26, 0.20
   * - Devices over 1.98 V
     - 53
     - 17
     - 200
   * - Highest |Vgs|, |Vgd|, |Vds| (V)
     - 2.28, 2.13, 2.28
     - 2.04, 1.92, 2.07
     - 2.50, 2.33, 2.50

Vth comes from an operating point of a copy of each MOSCAP at its sampled
bias (0.549 and 1.050 V at tt). No pMOS drain or source sits on a gate node
above VDD at any corner. The n gates reach 2.39 V at ff_hot, but no device on
them goes over 1.98 V: the isolation switch, which turns off to VBN, sees at
most 1.65 V and the trim units 0.93 V.

Shared OUT at VCMO
~~~~~~~~~~~~~~~~~~

OUT shared at VCMO = 1.2 V does not hold at any corner. The p gates fall to
-0.42 V (ff_hot), -0.45 V (tt) and -0.62 V (ss_cold), below the -0.3 V
floor, and each carries the n+ source of its isolation switch. At the top of
the swing the n follower runs in triode at tt and ff_hot, with 0.07 to 0.14 V
across it, since OUT reaches 1.44 to 1.57 V against a Cdeg near 1.6 V.

A higher VCMO does not cure it. At 1.35 V (tt) the p gate stays at -0.45 V
in the first ns of a, the n follower's Vds drops to 0.06 to 0.10 V, and at
ss_cold the p gate stays at -0.62 V. Two effects set the p gate's floor
whatever VCMO is. At a's rise the p drain reaches Cdeg through its plain
switch before the bootstrapped OUT switch has joined the p source to OUT, so
the source dips to about 0.85 V and the isolated gate follows for 0.5 ns.
Then, when the n source joins from VSS, OUT falls about 0.23 V below VCMO,
and at ss_cold OUT's common mode ends a near 0.9 V because the p current
outweighs the n current there.

Rule 3 of the plan's headroom section therefore chooses separate outputs:
the n followers drive a low output and the p followers a high one, which the
next stage's split sampling capacitor averages. A first cut of it made both
gate excursions and the gain worse (next section), so the schematic still
shares OUT.

Separate outputs tried
~~~~~~~~~~~~~~~~~~~~~~

The first cut split each output in two. Each follower's source joined its own
half through its own bootstrapped switch, and each half drove 0.2 pF of the
next stage's capacitor. The residue was the mean of the two halves. The n
halves were pre-charged through the bootstrapped VCMO switch and the p halves
through a plain pMOS. The core was unchanged, and the bias was varied through
the replica sizes. The figures come from residue-path runs of the schematic at
tt (inputs of +-0.1 V after ten settling conversions, scratch decks that are
not part of the project).

.. list-table::
   :header-rows: 1

   * - Outputs, pre-charge (n / p halves), VBN and VBP
     - Gain, codes 0 and 31
     - Highest n gate, lowest p gate (V)
   * - shared OUT at 1.2 V, 0.72 and 0.25 V (as built)
     - 4.03, 3.62
     - 2.22, -0.45
   * - separate, 1.2 / 1.45 V, 0.72 and 0.25 V
     - 2.46, 0.93
     - 2.35, -0.56
   * - separate, 1.2 / 1.45 V, replicas 16/2 and 128/2 (0.67 and 0.30 V)
     - 2.75, 2.53
     - 2.20, -0.35
   * - separate, 1.2 / 1.45 V, replicas 32/2 and 256/2 (0.62 and 0.35 V)
     - 1.93, 2.83
     - 1.94, -0.20
   * - separate, 0.9 / 1.8 V, 0.72 and 0.25 V
     - 3.13, not run
     - 2.31, -0.40
   * - separate, 0.9 / 1.45 V, 0.72 and 0.25 V
     - 3.11, not run
     - 2.30, -0.56

On a shared OUT the n and p overlap currents cancel, and only their
difference moves the output. On a half of its own, each follower integrates
its whole overlap current. At zero input the n halves rose by 0.3 to 0.65 V
over a and the p halves fell by 0.4 to 0.6 V. The isolated gates follow their
sources, so the gates went further out than on the shared OUT. Less overlap
current narrowed that motion, but the gain fell with it (1.93 with VBN at
0.62 V) and the trim reversed its direction between the bias points. The
split would need a core designed for it, with far less overlap current and a
gain taken from the gate ratios rather than from the integration. That was
not attempted. The shared OUT stays, and so do its headroom failures.

Devices over 1.98 V
~~~~~~~~~~~~~~~~~~~

Most of the devices over the limit are not set by the choice of OUT:

- In every bootstrap, the long-channel inverters that make the slow copy of
  phb kick their almost unloaded nodes to 2.13 V and -0.48 V on each edge.
  That puts up to 2.28 V (tt) and 2.50 V (ff_hot) across a device, for 0.2 to
  0.5 ns a conversion. It is the clock generator's old failure, and it has
  the same fix: short-channel devices into small MIM loads.
- The cascode and pass devices of the OUT and load bootstraps reach 2.17 to
  2.23 V at tt for about 0.02 ns, and 2.1 to 2.2 V for 0.3 to 0.7 ns at
  ff_hot, because their gates ride near OUT + VDD.
- The p side's set pMOS reach 2.07 V for 0.03 ns when their t nodes follow
  the p gate below ground. The p isolation switches reach 2.00 V (tt) and
  2.11 V (ff_hot) when they turn on at a's fall with the p gate still below
  ground. Both go away with the p gate above the floor.
- At ff_hot VDD is itself 1.98 V, so every rail overshoot counts: 133 of the
  200 devices are over by less than 0.1 V. The longest are the trim lines TS
  and TSB, which the core's set switches push up to 0.12 V past the rails for
  1 to 2.7 ns a conversion.

Bootstrap delay nodes
~~~~~~~~~~~~~~~~~~~~~

Short devices into 3 x 3 um MIM loads give the bootstrap's late ground the
same 0.5 ns (0.53 ns before) with the delay nodes within 10 mV of the rails,
in a block deck of one bootstrap at tt. In the whole stage at tt the same
change raised the residue path's gain at code 0 from 4.032 to 4.062, and the
residue error rose from 1.55 to 2.07 % FS (stage bench run alone, both
times at code 0). The stage's residue error is that sensitive because the
trim cannot go below code 0 at tt and because the compression (cubic term
-21 V^-2) leaves only a narrow band of chord gains, about 4.02 to 4.05, in
which the largest error stays under 2 %. The change is held back until the
gain is centred in the trim's range and the compression is lower, and the
overshoot stays open in the pending list.

Input held one conversion early at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residue-path benches placed each input step 3 ns after the sample they
expected near 12.5 ns. The quarter counter has no reset, and its first se
fall comes at 7.8 ns at tt but at 20.6 ns at ss_cold, 5 ns after a step, so
every conversion held the next conversion's input. The last zero-input
conversion then held the first real input, and the settle check read that
step (180 mV) as drift: the "not settled" of earlier runs at ss_cold. With
the inputs in step, the zero-input conversions at ss_cold agree within
0.1 mV. The residue path now checks that conversion k holds input k and
otherwise retimes its inputs once to the first sample. The gain at ss_cold is
then 2.35 at code 0 and 3.05 at code 31 (headroom bench), so the trim does
not reach 4.00 there.

Drawn core
----------

The core is drawn by layout/pamp_core.py and passes DRC and LVS. Its first
floorplan lost about 40 % of the gain: one residue-path run at tt, code 0,
gave 2.45 with the extracted core against 4.03 with the schematic, and the
drawn configuration's pamp bench topped out at code 31 with 3.29 (tt),
2.25 (ss_cold) and 3.51 (ff_hot). Every fixed femtofarad on a MOSCAP gate
costs gain, while capacitance from a gate to its own source costs about a
twentieth as much, so we measured where each gate's capacitance goes.

``python3 -m motra.parasitics NETLIST`` reads the core's extracted netlist
(the one that ``signoff run signoff/motra_pamp.toml --only drawn`` writes
under build/signoff/motra_pamp/netlists) and the schematic, and prints every
wiring capacitance on the gate and source nodes by the net it couples to,
with the source and drain junctions that each netlist gives ngspice. A
trim node t counts apart, since it joins the source in a. Junctions are
zero-bias figures of the tt models, with the gate edge charged at its own
rate. The table below is from two such runs of the drawn configuration,
before and after the changes listed under it (fF).

.. list-table::
   :header-rows: 1

   * - Gate
     - To own source
     - To trim nodes
     - Fixed, first floorplan
     - Fixed, now
     - Junctions to own source (schematic, extracted)
   * - GNP
     - 16.4, now 16.8
     - 10.1
     - 5.32 (VDD 1.89, DNP 1.34, GNN 0.71, VSS 0.69, SNN 0.52, DNN 0.15)
     - 2.81 (VDD 1.03, SNN 0.63, DNP 0.54, VSS 0.28, GNN 0.19, DNN 0.10)
     - 17.5, 25.4
   * - GNN
     - 16.0, now 14.1
     - 10.1
     - 5.96 (DNN 1.67, VDD 1.50, VSS 1.18, GNP 0.71, SNP 0.68, DNP 0.21)
     - 1.60 (VDD 0.72, SNP 0.39, DNN 0.25, GNP 0.19)
     - 17.5, 25.4
   * - GPP
     - 18.8, now 21.7
     - 12.5
     - 12.24 (VSS 7.43, DPP 2.67, GPN 1.02, SPN 0.84, DPN 0.24)
     - 4.29 (VSS 2.02, SPN 0.93, DPP 0.79, GPN 0.31, DPN 0.19)
     - 29.3, 46.9
   * - GPN
     - 17.9, now 17.9
     - 12.5
     - 13.44 (VSS 7.71, DPN 3.32, GPP 1.02, SPP 1.00, DPP 0.35)
     - 2.73 (VSS 1.22, SPP 0.64, DPN 0.51, GPP 0.31)
     - 29.3, 46.9

In the first floorplan each MOSCAP finger had its own gate drop to six
follower tracks below the MOSCAPs, so every gate net ran over the substrate
(or the deep n-well's ring at VDD) and crossed the other nets' tracks. The
pMOS tiles also left their a fingers' gate pads outside the n-well. The
core now has these changes:

- Every MOSCAP's gate fingers are joined by a met1 strap on their own gate
  row, and each tile's G comes down on a met3 riser onto a finger of its own
  MOSCAP. Side N's gates have no track at all.
- Side P's two pieces meet on one track from their inner fingers, over an li
  shield on their own source that covers its track and the source track.
- Each MOSCAP's well covers its gate row and reaches up into the well of its
  own tile where that tile is above it, so the risers run over their own
  source. A pMOS tile is one n-well from the slots to its switches.
- The MOSCAPs' drain columns keep only their three lowest contacts. A full
  li column along each gate edge added about 0.5 fF from gate to drain, and
  the drains carry a few microamps.

The centroids, the deep n-well, the wells on the sources, the trim rows and
the Cdeg capacitors are as before. Two things stand in the extracted
figures that the floorplan cannot change. Magic gives each trim unit's
drain on G its own area and also lumps the whole net's diffusion on one
source, so ngspice sees 11.13 um2 on each n gate (22.26 um2 on a p gate)
where 7.42 um2 (14.84 um2) are drawn. The schematic's pd and ps of the
trim devices with nf above 1 count one wide diffusion, while each bit is
drawn as 2^k unit fingers with their own diffusions: 57.9 um of perimeter
on an n gate against 87.4 um drawn. Both sit on the gate's own source.

The changes raised the p sources' capacitance to VSS from 47.6 and 46.5 fF
to 69.3 and 65.1 fF (the pMOS tiles' one well), and the extracted core is
still simulated with the 30 and 35 fF well estimates of motra_pamp on top
of its own well junctions. Both load OUT in a.

The drawn configuration's pamp bench at tt (one ``signoff sim`` run on the
extracted core with the other cells' schematics) now gives 2.94, 3.20,
3.31, 3.38 and 3.45 at codes 16, 24, 28, 30 and 31, against 3.29 at code 31
before, so the trim still tops out below 4.00. Code 0 and the other corners
were not run. Most of what is left sits on the gates' own sources and trim
nodes (the junction bookkeeping above among it) and on OUT, so the stage
benches stay on the schematic core.

Crossings
---------

``make crossings`` (crossings report) found two failures of the residue
path. At ff, 85 C, 1.62 V, Cdeg sags 245 mV to 1.38 V while OUT's common mode
stays near 1.2 V, so the rising n follower ends a with about 0.1 V across it.
Its gate ratio falls to 2.8 and the gain to 1.65 at best. At ss, -20 C with
low passives, the bias currents rise, VBP falls to 0.14 V, and the p gates
reach -0.63 V, where their isolation switches conduct, so the gain is 1.39
to 1.51. Both were found with 2 pF of Cdeg on the n followers, and the
crossings were not rerun with the 6 pF of the present design. The StrongARM block deck now finds the comparator's threshold
(offset -2.05 to -3.25 mV) before it toggles the input by 1 mV about it, and
resolves in 0.79 to 1.50 ns at every crossing and locked corner. At ff_hot
the up and down times differ by 0.37 ns, which is not yet explained.

Mismatch
--------

``make mismatch`` runs the pamp bench at tt on ten fixed-seed mismatch
samples (benches/mismatch.toml, outside CI). The run below was made with the
bootstrap delay-node change that is now held back, so its nominal gain at
code 0 is 4.061 rather than 4.032.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Range
   * - Trimmed gain
     - 4.101
     - 0.086
     - 3.991 to 4.218
   * - Output offset at zero input (mV, differential)
     - -1.1
     - 3.9
     - -6.8 to +5.2
   * - n and p gate ratios
     - 6.47 and 7.61
     -
     - 6.37 to 6.57 and 7.36 to 7.81

Six of the ten samples land outside 3.94 to 4.06, all above it, because the
search stops at code 0 (five samples) or code 1 while code 0's gain spreads
from 3.99 to 4.24. The trim must reach at least 5 % below the nominal gain
at tt to cover mismatch alone. The offset, 6.8 mV at most at the output, is
1.7 mV at the input, well inside the redundancy.

Simulation
----------

With a free step, ngspice timed the clock generator's internal edges to
within about 70 ps, and the residue jumped by up to 20 mV from one
conversion to the next at a constant input. The benches cap the step at
50 ps. KLU is used, which left the residues unchanged and cut the time by
20 %. Device bypass cut it by half more but moved a residue by 2.4 mV, so it
is not used.

A residue-path run of 12 conversions was taken apart at tt (code 16). Of
its 7,655 accepted steps, 5,084 sit at the 50 ps cap, and 43 of the 62 s of
transient go to loading about 1,480 transistor models at each of four Newton
iterations a point. With ideal pulse clocks in place of the clock generator
the run takes 30 % less, so a leaner clock generator cannot reach 1.5 s a
conversion: the cap alone costs about 3.7 s. Tolerances did not help either
(vntol and abstol saved nothing measurable; reltol 9e-4, chgtol 1e-13 and the
gear method moved the gain by 0.6 to 3.8 %). Saving only the vectors the
benches read cut the memory from 924 to 736 MB and left every figure the
same; the benches now do that.

The same runs showed that the residue path's gain depends on the step
pattern by up to 1 %. Caps of 30, 40, 50 and 70 ps gave 4.104, 4.019, 4.066
and 4.108 (tt, code 16), and the gain holds still only with a 10 ps cap or
reltol 1e-4 (4.066), which take 1.6 to 2.8 times as long. At code 0 the
50 ps cap reads 0.9 % low. The error builds up at the end of a, where the n
follower leaves saturation, and at a's fall: the next stage samples on d's
fall, about 75 ps after a's fall in the residue path, while ac still holds
the channels on OUT and the p gates rejoin their top plates, and the residue
moves by about 1 mV for each ps of that gap. So the integration that the
next stage sees runs from ac's rise to d's fall rather than for a's length.
The trim step and range figures carry errors of this size. Both stay open:
the next stage should sample after ac has fallen, with the p gates rejoined
after it, and the benches should then be settled at a finer step.

A first try at that order was made on the pamp bench, outside the tree:
d held on until a late copy of ac had fallen, s waiting for d, and the p
gates rejoined on NOR(a, ac). The clock generator's bench still passed at
every corner with a's length unchanged, and the converged gain at code 16
rose from 4.10 to 4.30 at tt and from 2.83 to 2.96 at ss_cold. But the OUT
switches then open while the next stage still samples, and their turn-off
charge pulled the next stage's common mode down by 0.13 to 0.29 V and its
differential by up to 8 %. The p gate still fell to -0.45 V (tt) after a,
and the step-pattern spread stayed at 1 to 3 % (9.5 % at ss_cold), since it
builds during the integration itself. Converged runs (reltol 1e-4, or a
10 ps cap) agreed within 0.15 % at about 1.8 times the CPU. The order change
is not taken into the tree.

The whole stage takes about 8 s of CPU a conversion and the residue path
about 6 s at tt, against the 3 s and 1.5 s planned. This stays open.

Trim search in fewer runs
~~~~~~~~~~~~~~~~~~~~~~~~~

The trim search used to be a binary search with a residue-path run for every
code it tried (ten zero-input conversions, then -0.1 and +0.1 V), so it took
six or seven runs and 72 to 84 conversions. The stage, thd, tempco, testmode
and pamp benches each repeat it at every corner. It now measures several
codes in one run, so we first measured how long a code change in mid-run
takes to settle. One run at tt settled at code 0 and then took three pairs
of -0.1 and +0.1 V at each of codes 16, 0, 8, 1 and 4 in turn (trim bench's
configuration, schematic, a stand-alone run). The last column comes from the
binary search's own run at each code (pamp bench, schematic, tt):

.. list-table::
   :header-rows: 1

   * - Code change
     - First pair
     - Second pair
     - Third pair
     - Run settled at the code
   * - 0 to 16
     - 4.0879
     - 4.0803
     - 4.0714
     - 4.0664
   * - 16 to 0
     - 4.0613
     - 4.0352
     - 4.0314
     - 4.0316
   * - 0 to 8
     - 4.0977
     - 4.1030
     - 4.1015
     - 4.1004
   * - 8 to 1
     - 4.0504
     - 4.0401
     - 4.0390
     - 4.0400
   * - 1 to 4
     - 4.0779
     - 4.0814
     - 4.0829
     - 4.0821

The first pair after a change misses the settled gain by up to 0.7 %, and a
change of 16 codes still reads 0.1 % high four conversions later. At tt a
change of one code with one conversion before the pair stays within 0.02 %
(trim bench, codes 1, 2, 4, 8 and 16 against their own runs), but the trim
bench's code 0, which follows its settle at code 31, reads 0.5 % high. At
ss_cold it is worse. In a first version of the search, which compared
neighbours measured after a code change (stand-alone pamp bench run), code
13 measured after code 11 with one conversion between read 2.811 against
2.837 in a run of its own (0.9 %, as much as a trim step), and the sweep's
code 12 read 3.8 % high.

These readings were taken before the trim lines were set a conversion ahead
(section Trim code a conversion late), so the second conversion of every
pair still ran at the next code, and part of the misses above come from that.
They were not repeated after the fix. So the search (measure.trim_search)
uses one sweep run only to steer, and compares only gains measured in runs of
their own. The sweep run settles at
code 0 and takes one pair at each of codes 0, 4, 8, ..., 28 and 31. The
search starts at the code nearest 4.00 on the swept curve, measures it and
its two neighbours in runs of their own, moves to a neighbour that comes
closer and stops when the centre wins. The sweep's first pair comes straight
after its settle, so code 0 needs no run of its own.

Past the first turn of the swept curve a set bit lowers the gain through the
n follower's headroom (see Trim range lost to the n follower's headroom), so
the search keeps to the codes from 0 up to that turn. Because the swept
gains wander by about 0.5 % from code to code, the curve takes a direction,
or turns, only where it moves 1 % from its last extreme. The ss_cold sweep
dips by 0.07 % from code 12 to code 16, which a plain sign test took for the
turn. With the 2 pF Cdeg of the design before, the curve at tt rose to code 8 and
then fell through 4.00 near code 20 (3.994 in the trim bench), and the search
returned code 0 as the binary search did. With the present 6 pF the curve at
tt rises up to code 26 and dips by at most 0.4 % above it, and the search and
the trim bench both pick code 7 (whole run). At ff_hot it falls by up to
1.1 % a code above code 14. The trim bench still picks the closest of all 32 codes. The binary search assumed a rising gain, while the new one follows
the first stretch in either direction. Where the gain falls from code 0 it
therefore no longer runs to the top codes, though no corner with such a
curve has been run with it yet.

The last conversion of a run has no input step during its hold, and it reads
about 0.5 mV off what the same conversion gives with one more conversion
behind it, which is the step-pattern error above. That biased the old gain
pair by 0.06 %, so every gain run now ends with one more zero-input
conversion. Code 0 at tt reads 4.0293 this way, against 4.0316 before.
The pamp bench now takes its figures and both carry-over steps from one run
at the trim code. At ss_cold the carry-over read 11.78 mV from the binary
search's version, with a run for each step, and 11.80 mV from the merged
run (11.70 mV with a zero-input conversion before each step). At tt it reads
0.05 and 0.12 mV, both within the 0.1 mV or so by which the step pattern
moves a residue between runs, so the figure only means something where the
carry-over is large.

At ss_cold the search returns code 31 (3.1671, against 3.1670 from the
binary search, in stand-alone pamp bench runs on the schematic). The other
figures agree within a unit of their last printed digit, except the
carry-over above and the gain change for a shorter a (-9.52 against
-9.50 %). The first sample comes 8 ns late there
(see Input held one conversion early at ss_cold), so the path's first run is
simulated twice, and with the sweep first that cost 29 conversions. Each
path now starts with a two-conversion run that takes the retime.
