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

Every gain, trim and residue figure assumes the next stage's load on each of
OUTP and OUTN: 0.4 pF (cap_mim_m3_1, 14 x 14 um) behind a bootstrapped
8/0.15 um nMOS switch that tracks while d is high and is pre-charged with OUT
in p, as the stage and residue-path benches draw it. The amplifier integrates
its channel current onto OUT and this load for one clock quarter, so the gain
follows the load.

Every figure names the run that made it and whether it comes from the
schematic or the extracted core. The stage benches simulate the schematic;
the drawn core is checked by DRC, LVS and extraction in its own
configuration. `signoff run` ends in SIGNOFF OPEN while rows stand in
signoff/pending; only SIGNOFF PASS is signed off.

| Row (limit) | tt | ss_cold | ff_hot | Source and run |
|---|---|---|---|---|
| Whole stage, code error (1 LSB) | 1 LSB | 1 LSB | 1 LSB | schematic, stage bench (a) |
| Whole stage, residue error (2 % FS) | 0.78 % on the schematic core; fails with the drawn core (by hand, below the table) | 6.92 % (code 31) | 6.09 % (code 0) | schematic, stage bench (a) |
| Whole stage, residue at the code regions' centres (2 % FS, project row) | 0.085 % | 0.070 % | 0.101 % | schematic, centres bench, trim code 16 (a) |
| Power (1.2 mW at tt) | 0.71 mW | 0.60 mW | 0.93 mW | schematic, stage bench, every supply and reference source (a) |
| Gain at the trim code found (3.94 to 4.06) | 3.991 (code 7) | 3.729 (code 31) | 4.475 (code 0) | schematic, trim bench (a) |
| Largest trim step (1.5 %) | 1.22 % | 2.79 % | 1.10 % | schematic, trim bench (a) |
| Trim range margin (0 % or more) | 7.45 % | -6.76 % | -11.88 % | schematic, trim bench (a) |
| Gain over -20 to 85 C at the 27 C code (4 %) | 4.64 % (3.98, 4.00, 3.81) | | | schematic, tempco bench (a) |
| THD at 0.8 Vppd, mid-scale code (42 dB) | 50.3 dB | 32.2 dB | 52.2 dB | schematic, thd bench (a) |
| Test-mode gain against direct gain (1 %) | 0.21 % | 2.20 % | 1.80 % | schematic, testmode bench (a) |
| Input-referred noise at 85 C (300 uVrms) | 256 uVrms | 240 uVrms | 257 uVrms | estimate from .noise and kT/C, schematic, noise bench at code 16 (a) |
| Threshold yield at ss_cold (39 of 40) | | 40 of 40, worst 28.5 mV | | schematic, thresholds bench, 40 fixed-seed samples (a) |
| Drawn configuration's pamp bench (3.94 to 4.06) | 3.31 (code 31) | 2.62 (code 31) | 3.65 (code 31) | extracted core with the other cells' schematics, signoff/motra_pamp.toml (a) |
| Drawn core: DRC, LVS | 0 errors, match (118 devices, 37 ports) | | | signoff/motra_pamp.toml (a) |

(a) One whole run of `.ci/run` (`make check`) in a clean clone with an empty
HOME, after the change to 6 pF of Cdeg on the n followers and the trim-line
fix. Both configurations ended in SIGNOFF OPEN, and both planted faults were
caught (the crossed sub-DAC line by the centres row at 49 % FS in an
earlier stand-alone run, the missing MOSCAP finger by LVS). Rows still unmet
stand in signoff/pending with their reasons.

The drawn core is 180.1 x 99.0 um (17,825 um2), most of it the four Cdeg
capacitors. Before the Cdeg change its extraction held 1,418 fF of wiring.
The redraw of the gate wiring cut the fixed capacitance on the gates from 5.3
to 6.0 fF (n) and 12.2 to 13.4 fF (p) to 1.6 to 4.3 fF, but the trim still
tops out at 3.31 at tt in run (a) (design notes, section on the drawn core),
so the stage benches stay on the schematic core. With the drawn core the
whole stage fails its residue row at every corner, tt included: a gain of
3.31 in place of 4.00 alone leaves (4.00 - 3.31) x 0.125 V = 86 mV, 8.6 % FS,
at the outer ends of the end code regions (by hand from run (a)'s figure; run
(a) did not simulate the whole stage with the drawn core).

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

Each figure is the bench's own cpu_s at tt in run (a), with the benches of
both configurations sharing 8 cores. The whole run took 52 minutes of wall
time and 315 minutes of CPU: 47 minutes for the motra spec check, then 5 for
its planted fault, which reruns the centres row at each corner.

| Bench | CPU time at tt | What it runs |
|---|---|---|
| stage | 28 min | trim search, then 110 conversions of the whole stage |
| trim | 11 min | one residue-path run of 107 conversions, 3 a code |
| thd | 20 min | trim search, then 74 conversions |
| tempco | 16 min | trim search at 27 C, whose gain at the code it keeps, then the gain at -20 and 85 C |
| testmode | 14 min | trim search, then 42 forced-code conversions in two runs |
| thresholds | 72 s a sample at ss_cold (mean of 40) | one ramp of 16 to 24 stairs, each chosen from the decisions already read, and a 19-conversion sub-DAC deck |
| noise | 1.3 min | one residue-path run and two .noise runs |
| centres | 2.8 min | 17 conversions of the whole stage |
| pamp (drawn configuration) | 15 min | trim search, then one run for the figures and both carry-over steps and one with a shorter a |

The trim search takes a two-conversion run that puts the inputs in step with
the clock, one sweep run of 29 residue-path conversions, then a run of 13 for
each code it compares (design notes, section Trim search in fewer runs). It
is repeated by every bench that needs the corner's trim code, since benches
share no results. A residue-path conversion costs about 6 s and a
whole-stage conversion about 8 s, against the 1.5 s and 3 s planned. Most
steps sit at the 50 ps cap that times the clock edges, and the clock
generator's own share is about 30 % (design notes, section Simulation).
