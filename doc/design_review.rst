Design review
=============

The plan was reviewed by reading and hand calculation, and reviewed again after
the first cut and the studies of the amplifier. Each row keeps a failing case,
its fix and the test or run that covers it. A run marked not built does not
exist yet.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run
   * - R1: a pMOSCAP gate on a shared top plate at 0.9 V cannot invert
     - serious
     - split n and p top plates, channels at fixed levels, gates reset to VBN and VBP from replicas, OUT pre-charged to VCMO
     - pamp bench (gate levels, OUT's common mode); headroom bench (make headroom): the p gates reach -0.45 V at tt, open
   * - R2: plain switches near mid-rail are open at 1.62 V ss_cold
     - serious
     - bootstrapped nMOS with its pMOS where a node sits in the band; VBN, VBP, VRDP and VRDN moved out of it
     - benches/switches.sp (outside CI, not rerun since the bootstrap changed)
   * - R3: ladder current through shared reference pins moves the sub-DAC levels
     - serious
     - sub-DAC on its own reference pins, ladder at 16 kohm
     - stage bench, worst residue error of each D region
   * - R4: power about 1.35 mW
     - serious
     - 200 ohm sampling gates, 31 uA ladder
     - stage bench, power of each source
   * - R5: a linear CGSext array cannot reach the range in 1.5 % steps
     - serious
     - array trims through the sampled charge, bits drawn as fingers of one unit
     - trim bench
   * - R6: CI time of the threshold runs
     - serious
     - threshold deck of ladder, comparators, clocks and source only
     - CPU time per bench in the README
   * - R7: the residue comes out inverted
     - moderate
     - pair crossed once at the amplifier output
     - pamp and stage benches (sign of the fitted gain)
   * - R8: the test-mode chord differs from the fitted gain
     - moderate
     - nine chords from 0 to 125 mV averaged
     - tests/test_measure.py; testmode bench
   * - R9: the code could be read before a late comparator resolves
     - moderate
     - code registered on the rising edge of a
     - stage bench (code error); the ss_cold case near a threshold is not built
   * - R10: sampler lag not budgeted
     - moderate
     - ideal taken at the se edge less the sampler's group delay
     - benches/sampler_ac.sp inside the stage bench
   * - The comparators' kickback reaches the sample, by 3 mV of residue a code step
     - serious
     - each comparator fires about 0.13 ns after se has opened the top plates
     - stage bench (residue error of each D region)
   * - Bottom plates returned to a 0.80 V mean
     - serious
     - sampling-only units of 9 and 5.8 code units
     - benches/sampler_block.sp
   * - THD at a fixed input without trim reads optimistic
     - moderate
     - thd bench at the corner's trim code, input set for 0.8 Vppd out, failing otherwise
     - thd bench
   * - The next-stage load carries the previous residue into a
     - moderate
     - load tracks from the end of s and is pre-charged with OUT in p
     - pamp bench (carry_over_mv)
   * - F1, F10: start-up taken for gain
     - serious
     - stronger p replica; every bench runs ten zero-input conversions and fails when either output moves by more than 1 mV between the last two
     - settle check in every residue-path and stage bench
   * - F2, F7, F8, F28: gate isolation
     - serious
     - plain nMOS alone (VBN near 0.7 V leaves it 0.9 V of drive), off at VBN on n gates and VSS on p gates
     - pamp bench; headroom bench (make headroom): no pMOS on a gate above VDD; p gates below -0.3 V at every corner, open
   * - F3: followers unbalanced and short of gain
     - serious
     - core sized from a budget of each gate node; OUT's common mode set by the replica currents
     - benches/gate_budget.py; pamp bench (gate ratios, common mode)
   * - F4: oxide stress above 1.98 V
     - moderate
     - off level VBN on the n isolation
     - headroom bench (make headroom): 53 devices over 1.98 V at tt, most for under 1 ns, open
   * - F5: nMOSCAP body needs a deep n-well
     - moderate
     - nMOSCAPs drawn in a deep n-well; the stage benches keep the well junction estimates on the source nodes until they move to the extracted core
     - drawn configuration (DRC, LVS, extraction); the stage benches' move to the extracted core is open
   * - F6: CPU of the residue path
     - serious
     - KLU, 50 ps step cap, a trim search of one sweep and settled neighbours, a thresholds ramp planned as it runs
     - README CPU table: about 6 s a residue-path conversion and 8 s a stage conversion, and 52 minutes for the whole CI on 8 cores; targets missed
   * - F11: trim code found without the sampler's switches
     - moderate
     - the pamp deck holds the sampler and sub-DAC
     - stage bench searches on that deck
   * - F12, F17: the pair is a gm-integrator
     - serious
     - designed as one: light overlap, a from CLK edges, PTAT bias
     - pamp bench (gain change with a 0.5 ns shorter a)
   * - F13: n follower in triode against a drooping Cdeg
     - serious
     - 6 pF Cdeg on the n followers, 2 pF on the p followers
     - trim and thd benches: at tt the trim rises by at most 1.15 % a code and THD is 50.3 dB (each bench alone at tt); the corners stay outside the trim's reach
   * - F14: compression over amplitude
     - serious
     - THD judged at the corner's trim code
     - thd bench; the four-amplitude check is not built
   * - F15, F34: integrated overlap noise
     - serious
     - overlap kept near 10 uA
     - noise bench
   * - F16: overlap charge at ff_hot
     - moderate
     - Cdeg from the largest overlap charge
     - pamp bench at every corner
   * - F18, F21, F25: clock timing
     - serious
     - 160 MHz CLK, quarter counter, every edge from a rising CLK edge
     - benches/clkgen_block.sp
   * - F19: carry-over through the load
     - serious
     - load pre-charged with OUT in p
     - pamp bench (carry_over_mv)
   * - F20, F26, F35: bias over temperature
     - serious
     - replicas on a self-biased PTAT cell with a start-up
     - tempco bench: 4.64 % at tt in the whole run, three designs recorded in the design notes; benches/bias_block.sp; start-up and stability rows not in the limits
   * - F22, F29: sub-DAC settling after a late decision
     - serious
     - reference switches of the first cut
     - stage bench case at ss_cold not built
   * - F23, F31: isolation and channel connection race
     - serious
     - ac 0.3 to 0.55 ns after a through one matched chain
     - benches/clkgen_block.sp
   * - F24: pMOS-only pre-charge
     - moderate
     - bootstrapped nMOS with its pMOS
     - pamp bench at ss_cold
   * - F27, F32, F33: trim sign and range
     - serious
     - a set bit raises the gain, code 31 highest
     - trim bench at every corner
   * - F30: VBN at Vt + 0.1 V is the heavy overlap
     - serious
     - VBN and VBP from the replicas, bounded by the overlap current
     - pamp bench
   * - The stage's tt residue read as the chip's, and OUT's load named nowhere
     - moderate
     - README and pending list say the drawn core fails the residue row at every corner, and name the 0.4 pF switched load
     - README, Results
