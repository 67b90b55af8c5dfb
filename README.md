# MOTRA

MOTRA is the 2.5-bit first stage of a 40 MS/s pipelined ADC on SKY130, for the
receive path of an optical-link transceiver. It samples a 1 Vppd differential
input, resolves 2.5 bits with six StrongARM comparators on a res_high_po ladder,
subtracts the sub-DAC level on split MIM arrays and hands a residue with a gain
of 4.00 to the next stage. The residue amplifier is a class-AB MOS parametric
amplifier: MOSCAP source followers whose gates are isolated after sampling, so
that each follower keeps its sampled gate charge and integrates its channel
current onto OUT for one clock quarter. Cdeg capacitors supply the followers,
OUT and the next stage's capacitor are pre-charged to VCMO, and a 5-bit array of
anti-parallel MOSCAPs (CGSext) trims the gain through the charge its units
sample.

```
 VREFP VREFN ---> ladder + 6 x StrongARM ---> Q[6:1] ---> sub-DAC      TQ[6:1] (code)
 VINP VINN  ---> sampler (bootstrapped) ===BP[8]=== sub-DAC (split MIM, n and p top plates)
                                                     | XN, XP
 CLK 160 MHz ---> clock generator                    v
   (quarter counter: s se l d p a ac)   parametric amplifier ---> OUTP OUTN (crossed once)
                                          ^ TRIM[4:0], VCMO, VRDP, Cdeg, PTAT replicas
```

## Results

Every figure names the run that made it and whether it comes from the
schematic or the extracted core. The stage benches simulate the schematic;
the drawn core is checked by DRC, LVS and extraction in its own
configuration. `signoff run` ends in SIGNOFF OPEN while rows stand in
signoff/pending; only SIGNOFF PASS is signed off.

| Row (limit) | tt | ss_cold | ff_hot | Source and run |
|---|---|---|---|---|
| Whole stage, code error (1 LSB) | 1 LSB | 1 LSB | 1 LSB | schematic, stage bench (a) |
| Whole stage, residue error (2 % FS) | 1.55 % | 12.6 % (code 31) | 11.0 % (code 30) | schematic, stage bench (a) |
| Power (1.2 mW at tt) | 0.74 mW | 0.62 mW | 0.99 mW | schematic, stage bench, every supply and reference source (a) |
| Gain at the trim code found (3.94 to 4.06) | 4.03 (code 0) | 3.17 (code 31) | 3.08 (code 30) | schematic, the stage bench's search (a) |
| Largest trim step (1.5 %) | 1.99 % | | 3.11 % | schematic, trim bench (b) |
| Trim range margin (0 % or more) | -9.4 % | | -25.5 % | schematic, trim bench (b) |
| Gain over -20 to 85 C at the 27 C code (4 %) | 9.5 % (4.09, 4.03, 3.62) | | | schematic, tempco bench (b) |
| THD at 0.8 Vppd, mid-scale code (42 dB) | 38.7 dB | 31.5 dB | 32.2 dB | schematic, thd bench (a) |
| Test-mode gain against direct gain (1 %) | 1.12 % | 2.49 % | 1.65 % | schematic, testmode bench (a) |
| Input-referred noise at 85 C (300 uVrms) | 259 uVrms | 232 uVrms | 262 uVrms | estimate from .noise and kT/C, schematic, noise bench at code 16 (a) |
| Threshold yield at ss_cold (39 of 40) | | 40 of 40, worst 28.5 mV | | schematic, thresholds bench, 40 fixed-seed samples (a) |
| Amplifier gain at tt, code 0 | 4.03 schematic, 2.45 extracted | | | one residue-path run each |
| Drawn configuration's pamp bench (3.94 to 4.06) | 3.45 (code 31) | 2.25 (code 31, first floorplan) | 3.51 (code 31, first floorplan) | extracted core with the other cells' schematics, `signoff sim` of signoff/motra_pamp.toml at tt after the redraw, stand-alone runs before it |
| Drawn core: DRC, LVS | 0 errors, match (118 devices, 37 ports) | | | `signoff run signoff/motra_pamp.toml --only drawn` after the redraw |

(a) One whole run of `make check` in a clean clone, with the comparators'
latch delayed behind the sampler's top-plate switches. (b) The whole run
before it; in the last one the trim and tempco benches ran past their
time-outs on a machine loaded by other runs, and their time-outs have since
been raised. Rows still unmet stand in signoff/pending with their reasons.

The drawn core is 150.5 x 75.8 um (11,407 um2) and its extraction holds
1,418 fF of wiring. The redraw cut the fixed capacitance on the gates from
5.3 to 6.0 fF (n) and 12.2 to 13.4 fF (p) to 1.6 to 4.3 fF, but the trim
still tops out at 3.45 at tt (design notes, section on the drawn core), so the
stage benches stay on the schematic core.

![amplifier core layout](doc/pamp_core_layout.png)

## Use

| Command | What it does |
|---|---|
| `make check` | pytest on the measurement code, the drawn core, then `signoff run` whole on every configuration in signoff/ (side by side), then prints signoff/pending |
| `make stage` | the whole stage at tt (`CORNER=ss_cold` or `ff_hot` for the others): trim search, then 100 conversions of a coherent sine |
| `make centres` | the whole stage on held inputs at the centre of each code region, where the ideal residue is zero whatever the gain |
| `make pamp` | the residue path at the mid-scale forced code: trim search, gate ratios, OUT's common mode, Cdeg sag, carry-over, gain with a 0.5 ns shorter a |
| `make trim` | gain at all 32 trim codes |
| `make clkgen`, `make bias` | the clock generator's phases and gaps, the bias cell's currents and start-up |
| `make budget` | the capacitance budget of the amplifier's gate nodes at tt |
| `make layout` | draws the amplifier core into build/layout/motra_pamp_core.gds (klayout.db) |
| `make headroom` | peak Vgs, Vgd and Vds of every amplifier and bootstrap device, gate extremes (outside CI) |
| `make mismatch` | ten fixed-seed mismatch samples of the residue path at tt (outside CI) |
| `make crossings` | the block benches at four crossing corners (outside CI), results in doc/crossings.rst |

## Tools

ngspice 45, Python 3 with numpy, scipy, pytest and the klayout module, GNU
make, and the machine's sign-off command `signoff`, which judges every row and
runs Magic, netgen and KLayout for the drawn core's DRC, LVS and extraction. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the
pending list. The SKY130 kit is read from $PDK_ROOT.

## CPU time

The trim search takes a two-conversion run that puts the inputs in step with
the clock, one sweep run of 29 residue-path conversions, then a run of 13 for
each code it compares (design notes, section Trim search in fewer runs). At
tt that is 3 runs and 44 conversions, against 6 runs and 72 conversions for
the binary search it replaced, which took 7 runs (84 conversions) at some
corners. Times marked "whole run" come from run (a)
above, before the search changed, with the benches sharing 8 cores. The
stand-alone runs are `signoff sim` at tt on the schematic, on a machine
shared with other work, so their times vary by up to 40 % from run to run.

| Bench | CPU time at tt | What it runs |
|---|---|---|
| stage | 25 min, stand-alone (about 24 min, whole run) | trim search, then 110 conversions of the whole stage |
| trim | 10 min, stand-alone (12 min, whole run) | one residue-path run of 106 conversions, 3 a code |
| thd | 17 min, whole run | trim search, then 74 conversions |
| tempco | 10 min, stand-alone (14 min, whole run) | trim search at 27 C, whose gain at the code it keeps, then the gain at -20 and 85 C: 74 conversions (68 in the stand-alone run, which had no alignment runs yet) |
| testmode | 11.9 min, stand-alone (13 min, whole run) | trim search, then 42 forced-code conversions in two runs |
| thresholds | about 1.4 min a sample at ss_cold, 40 samples (85 s mean over samples 1 to 3, against 168 s for the three-pass ramps) | one ramp of 16 to 24 stairs, each chosen from the decisions already read, that stops once the worst threshold error is fixed to 2 mV, and a 19-conversion sub-DAC deck |
| noise | about 2 min | one residue-path run and two .noise runs |
| pamp | 9.3 min, stand-alone (12.9 and 17.7 min in two stand-alone runs with the binary search) | trim search, then one run for the figures and both carry-over steps and one with a shorter a: 76 conversions in 6 runs, against 120 in 10 |

A residue-path conversion costs about 6 s and a whole-stage conversion about
8 s, against the 1.5 s and 3 s planned. Most steps sit at the 50 ps cap that
times the clock edges, and the clock generator's own share is about 30 %
(design notes, section Simulation). The stage bench alone at tt took 22 min
of CPU (1,346 s of it in ngspice). The thresholds figures come from `signoff sim` of the thresholds bench
alone at ss_cold, samples 1 to 3, on the schematic, with two runs side by
side on a loaded machine. The sub-DAC deck is now about half of each
sample's CPU time. Sample 1's worst threshold error reads 14.5 mV where the
three-pass ramps read 16.5 mV, because comparator 1 decides differently at
-328 mV after a distant input than after a 2 mV step. A whole `make check` took about 54
minutes on 8 cores before the planted stage fault was added, which reruns
the stage bench at tt. The last whole run took 96 minutes on a machine
shared with other runs, of which the motra spec check took 70 and the
planted stage fault 25.
