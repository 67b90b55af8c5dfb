MOTRA thresholds: sub-DAC levels at forced codes

* supply and clock
Vsupply VDD 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
Rclock clock_source CLK 50

* sub-DAC reference pins
Vrdp rdp_source 0 {vrdp}
Rrdp rdp_source VRDP 20
Crdp VRDP 0 20p
Vrdn rdn_source 0 {vrdn}
Rrdn rdn_source VRDN 20
Crdn VRDN 0 20p

* top-plate reset levels, those of the amplifier's replicas
* The sampler resets the top plates through plain nMOS on se, which at ss_cold
* leaves about 3 mV of the last conversion on a top plate held at 0.8 V.
Vbn bn_source 0 0.7
Rbn bn_source VBN 20
Cbn VBN 0 20p
Vbp bp_source 0 0.3
Rbp bp_source VBP 20
Cbp VBP 0 20p

* input, 50 ohm a side
Rinp inp_source VINP 50
Rinn inn_source VINN 50

* test mode, forced codes through 50 ohm
Vtm TM 0 {vdd}
Rf1 f1_source F1 50
Rf2 f2_source F2 50
Rf3 f3_source F3 50
Rf4 f4_source F4 50
Rf5 f5_source F5 50
Rf6 f6_source F6 50

Xclocks CLK s sb se seb l lb d db p pb a ab ac acb VDD 0 motra_clkgen
Xsampler VINP VINN BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN VBN VBP s sb se seb VDD 0 motra_sampler
Xsubdac BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN 0 0 0 0 0 0 F1 F2 F3 F4 F5 F6 TM d db VRDP VRDN VDD 0 motra_subdac

* amplifier gate load, an estimate
Cgate_np XNP 0 0.1p
Cgate_pp XPP 0 0.1p
Cgate_nn XNN 0 0.1p
Cgate_pn XPN 0 0.1p

* benches/thresholds.py adds the input staircase, the analysis and the output file
.save v(inp_source) v(inn_source) v(se) v(a) v(F1) v(F2) v(F3) v(F4) v(F5) v(F6)
+ v(XNP) v(XNN) v(XPP) v(XPN)
.end
