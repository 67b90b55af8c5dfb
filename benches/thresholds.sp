MOTRA thresholds: ladder, six comparators and clocks under an input staircase

.include spice/motra_subadc.spice

* supply and clock
Vsupply VDD 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclock clock_source CLK 50

* ladder reference pins
Vrefp refp_source 0 {vrefp}
Rrefp refp_source VREFP 20
Crefp VREFP 0 20p
Vrefn refn_source 0 {vrefn}
Rrefn refn_source VREFN 20
Crefn VREFN 0 20p

* input, 50 ohm a side
Rinp inp_source VINP 50
Rinn inn_source VINN 50

Xclocks CLK s sb se seb l lb d db p pb a ab ac acb VDD 0 motra_clkgen
Xsubadc VINP VINN VREFP VREFN l lb a ab Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6
+ TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 VDD 0 motra_subadc

* sub-DAC select gates on Q, code outputs into the test logic
Cq1 Q1 0 5f
Cq2 Q2 0 5f
Cq3 Q3 0 5f
Cq4 Q4 0 5f
Cq5 Q5 0 5f
Cq6 Q6 0 5f
Ctq1 TQ1 0 5f
Ctq2 TQ2 0 5f
Ctq3 TQ3 0 5f
Ctq4 TQ4 0 5f
Ctq5 TQ5 0 5f
Ctq6 TQ6 0 5f

* benches/thresholds.py adds the input staircase, the analysis and the output file
.save v(inp_source) v(inn_source) v(l) v(a) v(TQ1) v(TQ2) v(TQ3) v(TQ4) v(TQ5) v(TQ6)
.end
