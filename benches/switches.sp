switch on-resistance and bootstrap stress

.param vbp = {vdd < 1.7 ? 0.40 : (vdd > 1.9 ? 1.00 : 0.67)}

vsup VDD 0 {vdd}

* two cycles start the bootstraps, then track is held from 51.3 ns
vs s 0 pwl(0 0 1.25n 0 1.35n {vdd} 13.75n {vdd} 13.85n 0 26.25n 0 26.35n {vdd} 38.75n {vdd} 38.85n 0 51.25n 0 51.35n {vdd})
esb sb 0 VDD s 1
ese se 0 s 0 1
eseb seb 0 VDD s 1

* every switch terminal follows one ramp, 0.15 V to 1.45 V from 53 ns at 50 mV/ns,
* and each switch carries 10 mV
vramp ramp 0 pwl(0 0.15 53n 0.15 79n 1.45)
vdrop drop 0 -0.01
elow low drop ramp 0 1

* sampler: bootstrapped input gate of unit 6 and the nMOS top-plate reset
einp VINP 0 ramp 0 1
vinn VINN 0 0.9
ebn VBN 0 ramp 0 1
vbp VBP 0 {vbp}
vmsample low BPP6 0
vmreset low XNP 0
xsampler VINP VINN BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN VBN VBP s sb se seb VDD 0 motra_sampler

* sub-DAC in d with unit 0 selected: P side to VRDP, N side to VRDN
erdp VRDP 0 ramp 0 1
erdn VRDN 0 ramp 0 1
vd d 0 {vdd}
vdb db 0 0
vtm TM 0 {vdd}
vf1 F1 0 {vdd}
vlow0 zero 0 0
vmup low DP0 0
vmdn low DN0 0
vmup6 low DP6 0
vmdn7 low DP7 0
xsubdac DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7
+ TNP TPP TNN TPN zero zero zero zero zero zero F1 zero zero zero zero zero TM d db VRDP VRDN VDD 0 motra_subdac

* bootstrap alone at its rated 100 fF load, input stepped 0.9, 0.65, 1.15, 0.9 V
vboot bootsrc 0 pwl(0 0.9 70n 0.9 70.1n 0.65 95n 0.65 95.1n 1.15 120n 1.15 120.1n 0.9)
rboot bootsrc bin 50
vph phs 0 pulse(0 {vdd} 1n 0.1n 0.1n 12.4n 25n)
vphb phbs 0 pulse({vdd} 0 1n 0.1n 0.1n 12.4n 25n)
rph phs ph 50
rphb phbs phb 50
xboot bin bg ph phb VDD 0 0 motra_bootstrap
cload1 bg 0 60f
cload2 bg bin 40f

.save i(vmsample) i(vmreset) i(vmup) i(vmdn) i(vmup6) i(vmdn7) v(VINP) v(xsampler.gateP)
.save v(bin) v(bg) v(ph) v(phb) v(xboot.top) v(xboot.bottom) v(xboot.control) v(xboot.pump1) v(xboot.pump2) v(xboot.discharge)
.tran 10p 150n

* on-resistance in ohm at terminal voltage 0.15 V (52.9 ns), 0.6 V (62 ns), 0.9 V (68 ns), 1.3 V (76 ns), 1.445 V (78.9 ns)
.meas tran r_sample_0v6 find par('0.01/abs(i(vmsample))') at=62n
.meas tran r_sample_0v9 find par('0.01/abs(i(vmsample))') at=68n
.meas tran r_sample_1v3 find par('0.01/abs(i(vmsample))') at=76n
.meas tran r_sample_max max par('0.01/abs(i(vmsample))') from=62n to=76n
.meas tran r_reset_0v6 find par('0.01/abs(i(vmreset))') at=62n
.meas tran r_reset_0v9 find par('0.01/abs(i(vmreset))') at=68n
.meas tran r_reset_1v3 find par('0.01/abs(i(vmreset))') at=76n
.meas tran r_reset_max max par('0.01/abs(i(vmreset))') from=62n to=76n
.meas tran r_vrdp_code_1v45 find par('0.01/abs(i(vmup))') at=78.9n
.meas tran r_vrdp_code_1v3 find par('0.01/abs(i(vmup))') at=76n
.meas tran r_vrdp_code_0v9 find par('0.01/abs(i(vmup))') at=68n
.meas tran r_vrdp_unit6_1v45 find par('0.01/abs(i(vmup6))') at=78.9n
.meas tran r_vrdp_unit6_1v3 find par('0.01/abs(i(vmup6))') at=76n
.meas tran r_vrdn_code_0v15 find par('0.01/abs(i(vmdn))') at=52.9n
.meas tran r_vrdn_code_0v6 find par('0.01/abs(i(vmdn))') at=62n
.meas tran r_vrdn_code_0v9 find par('0.01/abs(i(vmdn))') at=68n
.meas tran r_vrdn_unit7_0v15 find par('0.01/abs(i(vmdn7))') at=52.9n
.meas tran r_vrdn_unit7_0v6 find par('0.01/abs(i(vmdn7))') at=62n

* top-plate reset settling to 0.1 mV of 1.25 pF, at the worst resistance
.meas tran reset_settle_ns param='9.2 * r_reset_max * 1.25e-12 * 1e9'

* bootstrapped gate over the input gates' track and at rated load
.meas tran sampler_vgs_peak max par('v(xsampler.gateP) - v(VINP)') from=53n to=79n
.meas tran sampler_vgs_min min par('v(xsampler.gateP) - v(VINP)') from=53n to=79n
.meas tran boot_vgs_peak max par('v(bg) - v(bin)') from=50n to=150n
.meas tran boot_vgs_track min par('v(bg) - v(bin)') from=83n to=88n

* worst gate-to-channel voltage of each bootstrap device, from the third cycle on
.meas tran stress_pump1 max par('max(abs(v(xboot.pump2) - v(xboot.pump1)), abs(v(xboot.pump2) - v(VDD)))') from=50n to=150n
.meas tran stress_pump2 max par('max(abs(v(xboot.pump1) - v(xboot.pump2)), abs(v(xboot.pump1) - v(VDD)))') from=50n to=150n
.meas tran stress_charge max par('max(abs(v(xboot.pump2) - v(xboot.top)), abs(v(xboot.pump2) - v(VDD)))') from=50n to=150n
.meas tran stress_ground max par('max(abs(v(phb) - v(xboot.bottom)), abs(v(phb)))') from=50n to=150n
.meas tran stress_pass max par('max(abs(v(xboot.control) - v(xboot.top)), abs(v(xboot.control) - v(bg)))') from=50n to=150n
.meas tran stress_follow max par('max(abs(v(bg) - v(xboot.bottom)), abs(v(bg) - v(bin)))') from=50n to=150n
.meas tran stress_kick max par('max(abs(v(ph) - v(xboot.control)), abs(v(ph) - v(xboot.bottom)))') from=50n to=150n
.meas tran stress_hold max par('max(abs(v(bg) - v(xboot.control)), abs(v(bg) - v(xboot.bottom)))') from=50n to=150n
.meas tran stress_release max par('max(abs(v(ph) - v(xboot.control)), abs(v(ph) - v(VDD)))') from=50n to=150n
.meas tran stress_cascode max par('max(abs(v(VDD) - v(bg)), abs(v(VDD) - v(xboot.discharge)))') from=50n to=150n
.meas tran stress_discharge max par('max(abs(v(phb) - v(xboot.discharge)), abs(v(phb)))') from=50n to=150n
.meas tran boot_stress_over_vdd_mv param='1000 * (max(max(max(stress_pump1, stress_pump2), max(stress_charge, stress_ground)), max(max(stress_pass, stress_follow), max(max(stress_kick, stress_hold), max(stress_release, max(stress_cascode, stress_discharge))))) - vdd)'
.meas tran control_min min v(xboot.control) from=50n to=150n
.end
