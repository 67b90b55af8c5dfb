# MOTRA

MOTRA is the 2.5-bit first stage of a 40 MS/s pipelined ADC on SKY130, for the
receive path of an optical-link transceiver. It samples a 1 Vppd differential
input, resolves 2.5 bits with six StrongARM comparators on a res_high_po ladder,
subtracts the sub-DAC level on split MIM arrays and hands a residue with a gain
of 4.00 to the next stage. The residue amplifier is a class-AB MOS parametric
amplifier: MOSCAP source followers whose gain comes from the collapse of gate
capacitance between sampling and amplification, fed from Cdeg supply
capacitors, with the output pre-charged to VCMO and a 5-bit CGSext trim array.

```
 VREFP VREFN ---> ladder + 6 x StrongARM ---> Q[6:1] ---> sub-DAC      TQ[6:1] (code)
 VINP VINN  ---> sampler (bootstrapped) ===BP[8]=== sub-DAC (split MIM, n and p top plates)
                                                     | XN, XP
 CLK ---> clock generator (s se l d p a)             v
                                       parametric amplifier ---> OUTP OUTN (crossed once)
                                         ^ TRIM[4:0], VCMO, Cdeg
```

## Results

Nothing is signed off yet. `signoff run` ends in SIGNOFF OPEN, and every row of
the specification stands in signoff/pending with its reason.

| Figure | Specification | Value | Source and run |
|---|---|---|---|
| Whole stage, code and residue error | 1 LSB, 2 % FS | not measured | no stage bench yet |
| Residue at vid 0.1 V, D = 0, trim 16, tt | 0.40 V | 0.28 V (cycle 4), 0.20 V (cycle 3) | schematic, `make residue` |
| Clock generator power with estimated loads, tt | part of 1.2 mW | 0.28 mW | schematic, benches/clkgen_block.sp |
| Residue path VDD current, tt | part of 1.2 mW | 0.22 mA (0.40 mW) | schematic, `make residue` |
| Sampling gate on-resistance, ss_cold, 0.6 to 1.3 V | settles in s | 89 to 95 ohm | schematic, benches/switches.sp |
| Top-plate reset on-resistance, ss_cold | settles in se | 41 to 46 ohm | schematic, benches/switches.sp |

## Use

| Command | What it does |
|---|---|
| `make check` | pytest on the measurement code, then `signoff run` whole on every configuration in signoff/, then prints signoff/pending |
| `make stage` | the whole stage at tt; it fails while the stage bench is missing |
| `make residue` | the residue path (clocks, sampler, sub-DAC, amplifier, next-stage load) at a forced code and DC input, at tt |

## Tools

ngspice 45, Python 3 with numpy, scipy and pytest, GNU make, and the machine's
sign-off command `signoff`, which judges every row. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that what failed is on the
pending list. The SKY130 kit is read from $PDK_ROOT.

## CPU time

| Bench | CPU time at one corner |
|---|---|
| residue_path (100 ns) | 44 s |
| clkgen_block | about 1 s |
| stage, trim, tempco, thd, thresholds, noise, testmode | not built yet |
