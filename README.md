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

Every figure below comes from the schematic (no block is drawn yet) and names
the run that made it. `signoff run` ends in SIGNOFF OPEN while rows stand in
signoff/pending; only SIGNOFF PASS is signed off.

| Row (limit) | tt | ss_cold | ff_hot | Source and run |
|---|---|---|---|---|
| Whole stage, code error (1 LSB) | 1 LSB (a) | not settled | 1 LSB | schematic, stage bench |
| Whole stage, residue error (2 % FS) | 2.25 % (a) | not settled | 14.2 % | schematic, stage bench |
| Power (1.2 mW at tt) | 0.72 mW (a) | | 0.97 mW | schematic, stage bench, every supply and reference source |
| Trimmed gain (3.94 to 4.06) | 3.994 (code 20) | not settled | 4.005 (code 6) | schematic, trim bench |
| Largest trim step (1.5 %) | 1.99 % | not settled | 3.11 % | schematic, trim bench |
| Trim range margin (0 % or more) | -9.4 % | not settled | -25.5 % | schematic, trim bench |
| Gain over -20 to 85 C at the 27 C code (4 %) | 9.5 % (4.09, 4.03, 3.62) | | | schematic, tempco bench |
| THD at 0.8 Vppd, mid-scale code (42 dB) | 38.7 dB | not settled | 32.2 dB | schematic, thd bench |
| Test-mode gain against direct gain (1 %) | 1.12 % | not settled | 1.65 % | schematic, testmode bench |
| Input-referred noise at 85 C (300 uVrms) | 259 uVrms | 232 uVrms | 262 uVrms | estimate from .noise and kT/C, schematic, noise bench at code 16 |
| Threshold yield at ss_cold (39 of 40) | | 40 of 40, worst 30.5 mV | | schematic, thresholds bench, 40 fixed-seed samples, block run |

The figures come from one whole run of `make check` in a clean clone (stage,
trim, tempco, thd and testmode benches), except the noise figures, which come
from block runs of the noise bench at each corner. (a) In the whole run the
stage bench at tt stopped on its settle check (5.6 mV), because the stage
deck did not start its floating nodes from the bias levels as the
residue-path deck does. With that start added, the same bench run alone at tt
(trim code 0, found by its search in the whole run) settled to 0.58 mV and
gave these figures. "Not settled" means that
the bench stopped because its zero-input conversions at ss_cold still moved
by 180 mV: the amplifier does not reach a steady state there yet. Every row
stands in signoff/pending with its reason.

## Use

| Command | What it does |
|---|---|
| `make check` | pytest on the measurement code, then `signoff run` whole on every configuration in signoff/, then prints signoff/pending |
| `make stage` | the whole stage at tt (`CORNER=ss_cold` or `ff_hot` for the others): trim search, then 100 conversions of a coherent sine |
| `make pamp` | the residue path at the mid-scale forced code: trim search, gate ratios, OUT's common mode, Cdeg sag, carry-over, gain with a 0.5 ns shorter a |
| `make trim` | gain at all 32 trim codes |
| `make clkgen`, `make bias` | the clock generator's phases and gaps, the bias cell's currents and start-up |
| `make budget` | the capacitance budget of the amplifier's gate nodes at tt |

## Tools

ngspice 45, Python 3 with numpy, scipy and pytest, GNU make, and the machine's
sign-off command `signoff`, which judges every row. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the
pending list. The SKY130 kit is read from $PDK_ROOT.

## CPU time

Measured at tt in the same run, with the benches sharing 8 cores, so each
figure is longer than on an idle machine.

| Bench | CPU time at tt | What it runs |
|---|---|---|
| stage | about 24 min | trim search (7 residue-path runs of 12 conversions), then 110 conversions of the whole stage |
| trim | 12 min | one residue-path run of 106 conversions, 3 a code |
| thd | 17 min | trim search, then 74 conversions |
| tempco | 14 min | trim search at 27 C, then the gain at -20 and 85 C |
| testmode | 13 min | trim search, then 27 forced-code conversions |
| thresholds | about 2.5 min a sample at ss_cold, 40 samples | 67 ramp conversions and a 19-conversion sub-DAC deck |
| noise | about 2 min | one residue-path run and two .noise runs |
| pamp | about 10 min | trim search and the amplifier figures |

A residue-path conversion costs about 7 s and a whole-stage conversion about
8 s, against the 1.5 s and 3 s planned, because the clock generator's edges
set the time step of the whole circuit (design notes, section Simulation).
A whole `make check` took about 40 minutes on 8 cores.
