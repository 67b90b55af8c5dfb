* MOTRA first pipeline stage
* d and db leave the stage for the next stage, which samples the residue on d's fall.
.subckt motra_stage VINP VINN CLK VREFP VREFN VRDP VRDN VCM VCMO TM F1 F2 F3 F4 F5 F6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP OUTN TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 d db VDD VSS
Xclocks CLK s sb se seb l lb d db p pb a ab ac acb VDD VSS motra_clkgen
Xsampler VINP VINN BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 XNP XPP XNN XPN VBN VBP s sb se seb VDD VSS motra_sampler
Xsubadc VINP VINN VREFP VREFN l lb a ab Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 VDD VSS motra_subadc
Xsubdac BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 XNP XPP XNN XPN Q1 Q2 Q3 Q4 Q5 Q6 F1 F2 F3 F4 F5 F6 TM d db VRDP VRDN VDD VSS motra_subdac
Xpamp XNP XPP XNN XPN OUTP OUTN s sb d db p pb a ab ac acb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VCMO VRDP VBN VBP VDD VSS motra_pamp
.ends motra_stage
