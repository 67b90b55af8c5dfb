* MOTRA whole stage with its bench references, clock and next-stage load
* Included by the stage bench, which drives inp_src and inn_src, the trim
* lines t0..t4, and sets tclk.

* supply, clock and bench references
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk 50
Rinp inp_src vinp 50
Rinn inn_src vinn 50
Vrefp refp_src 0 {vrefp}
Rrefp refp_src vrefp 20
Crefp vrefp 0 20p
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 20
Crefn vrefn 0 20p
Vrdp rdp_src 0 {vrdp}
Rrdp rdp_src vrdp 20
Crdp vrdp 0 20p
Vrdn rdn_src 0 {vrdn}
Rrdn rdn_src vrdn 20
Crdn vrdn 0 20p
Vcm cm_src 0 {vcm}
Rcm cm_src vcm 20
Ccm vcm 0 20p
Vcmo cmo_src 0 {vcmo}
Rcmo cmo_src vcmo 20
Ccmo vcmo 0 20p
Vtm tm 0 0

* stage
Xstage vinp vinn clk vrefp vrefn vrdp vrdn vcm vcmo tm 0 0 0 0 0 0 t0 t1 t2 t3 t4 outp outn tq1 tq2 tq3 tq4 tq5 tq6 d db vdd 0 motra_stage

* code outputs
Ctq1 tq1 0 5f
Ctq2 tq2 0 5f
Ctq3 tq3 0 5f
Ctq4 tq4 0 5f
Ctq5 tq5 0 5f
Ctq6 tq6 0 5f

* next-stage load
* a bootstrapped switch and 0.4 pF a side, tracking from the end of s to the end
* of a (d), pre-charged with OUT in p
Xload_boot_p outp load_gate_p d db vdd 0 0 motra_bootstrap
Xload_boot_n outn load_gate_n d db vdd 0 0 motra_bootstrap
XMload_p outp load_gate_p loadp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_n outn load_gate_n loadn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCload_p loadp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCload_n loadn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
