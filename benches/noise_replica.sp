* MOTRA noise replica: sampler, sub-DAC and amplifier held at one phase for .noise
* Included by the noise bench, which drives the phase lines (s sb se seb d db
* p pb a ab ac acb), the trim lines t0..t4 and the forced code f1..f6, and holds
* the bootstrapped gates and charge-held nodes at levels read from a transient.

* supply and bench references
Vdd vdd 0 {vdd}
Vrdp rdp_src 0 {vrdp}
Rrdp rdp_src vrdp 20
Crdp vrdp 0 20p
Vrdn rdn_src 0 {vrdn}
Rrdn rdn_src vrdn 20
Crdn vrdn 0 20p
Vcmo cmo_src 0 {vcmo}
Rcmo cmo_src vcmo 20
Ccmo vcmo 0 20p
Vtm tm 0 {vdd}

* input
* The source resistance is the signal source's own, so it is kept out of the
* stage's noise.
Vinp inp_src 0 dc {vcm}
Vinn inn_src 0 dc {vcm}
Rinp inp_src vinp 50 noisy=0
Rinn inn_src vinn 50 noisy=0

* circuit
Xsampler vinp vinn bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 xnp xpp xnn xpn vbn vbp s sb se seb vdd 0 motra_sampler
Xsubdac bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 xnp xpp xnn xpn 0 0 0 0 0 0 f1 f2 f3 f4 f5 f6 tm d db vrdp vrdn vdd 0 motra_subdac
Xpamp xnp xpp xnn xpn outp outn s sb d db p pb a ab ac acb t0 t1 t2 t3 t4 vcmo vrdp vbn vbp vdd 0 motra_pamp

* next-stage load
* The residue path's switch and 0.4 pF a side, with the switch's gate held at
* its bootstrapped level instead of driven by its bootstrap.
XMload_p outp load_gate_p loadp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_n outn load_gate_n loadn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCload_p loadp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCload_n loadn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
