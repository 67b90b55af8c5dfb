MOTRA residue path at forced code, DC input
.param vid=0.1 fcode=3 tcode=16
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Rclk clk_src clk 50
Vinp inp_src 0 {vcm+vid/2}
Vinn inn_src 0 {vcm-vid/2}
Rinp inp_src vinp 50
Rinn inn_src vinn 50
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
Vf1 f1 0 {fcode>=1 ? vdd : 0}
Vf2 f2 0 {fcode>=2 ? vdd : 0}
Vf3 f3 0 {fcode>=3 ? vdd : 0}
Vf4 f4 0 {fcode>=4 ? vdd : 0}
Vf5 f5 0 {fcode>=5 ? vdd : 0}
Vf6 f6 0 {fcode>=6 ? vdd : 0}
Vt0 t0 0 {(floor(tcode/1)%2)*vdd}
Vt1 t1 0 {(floor(tcode/2)%2)*vdd}
Vt2 t2 0 {(floor(tcode/4)%2)*vdd}
Vt3 t3 0 {(floor(tcode/8)%2)*vdd}
Vt4 t4 0 {(floor(tcode/16)%2)*vdd}
Xclocks clk s sb se seb l lb d db a ab p pb vdd 0 motra_clkgen
Xsampler vinp vinn bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 xnp xpp xnn xpn vbn vbp s sb se seb vdd 0 motra_sampler
Xsubdac bpp0 bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpn0 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 xnp xpp xnn xpn 0 0 0 0 0 0 f1 f2 f3 f4 f5 f6 tm d db vrdp vrdn vdd 0 motra_subdac
Xpamp xnp xpp xnn xpn outp outn s sb d db a ab p pb t0 t1 t2 t3 t4 vcmo vbn vbp vdd 0 motra_pamp
* next-stage load, connected in d
Xlbp outp lgp d db vdd 0 motra_bootstrap
Xlbn outn lgn d db vdd 0 motra_bootstrap
XMlp outp lgp lp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMln outn lgn ln 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XClp lp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCln ln 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.tran 20p 100n
.meas tran op2 find v(outp) at=74.8n
.meas tran on3 find v(outn) at=99.8n
.meas tran op3 find v(outp) at=99.8n
.meas tran on2 find v(outn) at=74.8n
.meas tran vbn_v find v(vbn) at=99n
.meas tran vbp_v find v(vbp) at=99n
.meas tran gn_a find v(xpamp.gnp) at=99n
.meas tran gp_a find v(xpamp.gpp) at=99n
.meas tran ivdd avg i(vdd) from=50n to=100n
.end
