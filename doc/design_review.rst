Design review
=============

The plan was reviewed before design work by reading and hand calculation. The
table keeps each failing case, its fix and the test or run that covers it. No
row is covered by a run yet, because the benches named are not built.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run
   * - R1: a pMOSCAP gate on a shared top plate at 0.9 V cannot invert
     - serious
     - split n and p top plates, channels at the rails, gates reset to VBN and VBP from replicas, OUT pre-charged to VCMO
     - headroom bench (not built)
   * - R2: plain switches near mid-rail are open at 1.62 V ss_cold
     - serious
     - bootstrapped nMOS with the pMOS kept, fixed levels moved out of the band
     - switches bench (benches/switches.sp, outside CI, not run yet)
   * - R3: ladder current through shared reference pins moves the sub-DAC levels
     - serious
     - sub-DAC on its own reference pins, ladder at 16 kohm
     - stage bench, worst residue error by D region (not built)
   * - R4: power about 1.35 mW
     - serious
     - 200 ohm sampling gates, 31 uA ladder
     - stage bench, power of every source (not built)
   * - R5: a linear CGSext array cannot reach the range in 1.5 % steps
     - serious
     - array sized from a gain sweep
     - trim bench (not built)
   * - R6: CI time of the threshold runs
     - serious
     - threshold deck of ladder, comparators, clocks and source only
     - CPU time per bench in the README
   * - R7: the residue comes out inverted
     - moderate
     - pair crossed once at the amplifier output
     - forced-code runs at vid 0.1 V (not run yet)
   * - R8: the test-mode chord differs from the fitted gain
     - moderate
     - nine chords from 0 to 125 mV averaged
     - tests/test_measure.py, chord average within 0.2 % of the fit for a cubic with 47.9 dB THD
   * - R9: the code could be read before a late comparator resolves
     - moderate
     - code registered on the rising edge of a
     - stage bench case at ss_cold (not built)
   * - R10: sampler lag not budgeted
     - moderate
     - ideal taken at the se edge less the sampler's group delay
     - benches/sampler_ac.sp and the stage bench (not built)
   * - Sub-DAC bottom plates returned to a 0.80 V mean
     - serious
     - sampling-only units of 9 and 5.8 code units, so the mean at D = 0 is 0.90 V
     - benches/sampler_block.sp, top-plate common-mode change
   * - THD at a fixed input without trim reads optimistic
     - moderate
     - thd bench at the corner's trim code, input set for a 0.8 Vppd output
     - thd bench (not built)
   * - Next-stage load carries the previous residue into a
     - moderate
     - load connected in d with OUT held at VCMO, pre-charge released before a
     - residue path deck connects the load in d; stage bench (not built)
