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

RESULTS_TABLE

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

CPU_TABLE
