sampler and sub-DAC forced-code transfer

* bias levels of the amplifier replicas, by corner (ff_hot values are estimates)
.param vbn = {vdd < 1.7 ? 0.74 : (vdd > 1.9 ? 0.60 : 0.69)}
.param vbp = {vdd < 1.7 ? 0.40 : (vdd > 1.9 ? 1.00 : 0.67)}
.param t0 = 1n

.subckt block_case XNP XNN XPP XPN BPP0 BPP6 BPP7 vid=0 f4=0
vsup VDD 0 {vdd}

* input, 50 ohm a side
vinp inps 0 {vcm + vid/2}
vinn inns 0 {vcm - vid/2}
rinp inps VINP 50
rinn inns VINN 50

* references, 20 ohm with 20 pF
vrdp rdps 0 {vrdp}
rrdp rdps VRDP 20
crdp VRDP 0 20p
vrdn rdns 0 {vrdn}
rrdn rdns VRDN 20
crdn VRDN 0 20p
vbn bns 0 {vbn}
rbn bns VBN 20
cbn VBN 0 20p
vbp bps 0 {vbp}
rbp bps VBP 20
cbp VBP 0 20p

* phases, CLK rising at t0 + n x 25 ns
vs ss 0 pulse(0 {vdd} {t0 + 0.25n} 0.1n 0.1n 12.4n 25n)
vsb sbs 0 pulse({vdd} 0 {t0 + 0.25n} 0.1n 0.1n 12.4n 25n)
vse ses 0 pulse(0 {vdd} {t0 + 0.25n} 0.1n 0.1n 12.2n 25n)
vseb sebs 0 pulse({vdd} 0 {t0 + 0.25n} 0.1n 0.1n 12.2n 25n)
vd ds 0 pulse(0 {vdd} {t0 + 12.95n} 0.1n 0.1n 11.9n 25n)
vdb dbs 0 pulse({vdd} 0 {t0 + 12.95n} 0.1n 0.1n 11.9n 25n)
rs ss s 50
rsb sbs sb 50
rse ses se 50
rseb sebs seb 50
rd ds d 50
rdb dbs db 50

* forced code, three or four of six units high
vtm TM 0 {vdd}
vf1 F1 0 {vdd}
vf2 F2 0 {vdd}
vf3 F3 0 {vdd}
vf4 F4 0 {f4 * vdd}
vf5 F5 0 0
vf6 F6 0 0
vq Q 0 0

xsampler VINP VINN BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN VBN VBP s sb se seb VDD 0 motra_sampler
xsubdac BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN Q Q Q Q Q Q F1 F2 F3 F4 F5 F6 TM d db VRDP VRDN VDD 0 motra_subdac

* stand-in for the amplifier's MOSCAP gates
cgn1 XNP 0 0.2p
cgn2 XNN 0 0.2p
cgp1 XPP 0 0.2p
cgp2 XPN 0 0.2p
.ends block_case

xzero n0p n0n p0p p0n b00 b06 b07 block_case vid=0 f4=0
xstep n1p n1n p1p p1n b10 b16 b17 block_case vid=0 f4=1
xin n2p n2n p2p p2n b20 b26 b27 block_case vid=0.1 f4=0
xboth n3p n3n p3p p3n b30 b36 b37 block_case vid=0.1 f4=1

.save v(n0p) v(n0n) v(p0p) v(p0n) v(n1p) v(n1n) v(p1p) v(p1n)
.save v(n2p) v(n2n) v(p2p) v(p2n) v(n3p) v(n3n) v(p3p) v(p3n)
.save v(b10) v(b16) v(b17) v(b00) v(xzero.bpn0)
.save i(v.xzero.vsup) i(v.xzero.vrdp) i(v.xzero.vrdn) i(v.xzero.vbn) i(v.xzero.vbp)
.tran 10p 76.5n

* third cycle: se ends at 63.6 ns, s at 63.8 ns, d runs from 64.0 to 76.0 ns
* start just ahead of the se edge, so the reset pedestal is part of the change
.meas tran n0a find par('v(n0p)-v(n0n)') at=63.5n
.meas tran n0b find par('v(n0p)-v(n0n)') at=75.9n
.meas tran n1a find par('v(n1p)-v(n1n)') at=63.5n
.meas tran n1b find par('v(n1p)-v(n1n)') at=75.9n
.meas tran n2a find par('v(n2p)-v(n2n)') at=63.5n
.meas tran n2b find par('v(n2p)-v(n2n)') at=75.9n
.meas tran n3a find par('v(n3p)-v(n3n)') at=63.5n
.meas tran n3b find par('v(n3p)-v(n3n)') at=75.9n
.meas tran p0a find par('v(p0p)-v(p0n)') at=63.5n
.meas tran p0b find par('v(p0p)-v(p0n)') at=75.9n
.meas tran p1a find par('v(p1p)-v(p1n)') at=63.5n
.meas tran p1b find par('v(p1p)-v(p1n)') at=75.9n
.meas tran p2a find par('v(p2p)-v(p2n)') at=63.5n
.meas tran p2b find par('v(p2p)-v(p2n)') at=75.9n
.meas tran p3a find par('v(p3p)-v(p3n)') at=63.5n
.meas tran p3b find par('v(p3p)-v(p3n)') at=75.9n

.meas tran cn0a find par('(v(n0p)+v(n0n))/2') at=63.5n
.meas tran cn0b find par('(v(n0p)+v(n0n))/2') at=75.9n
.meas tran cn1a find par('(v(n1p)+v(n1n))/2') at=63.5n
.meas tran cn1b find par('(v(n1p)+v(n1n))/2') at=75.9n
.meas tran cn2a find par('(v(n2p)+v(n2n))/2') at=63.5n
.meas tran cn2b find par('(v(n2p)+v(n2n))/2') at=75.9n
.meas tran cn3a find par('(v(n3p)+v(n3n))/2') at=63.5n
.meas tran cn3b find par('(v(n3p)+v(n3n))/2') at=75.9n
.meas tran cp0a find par('(v(p0p)+v(p0n))/2') at=63.5n
.meas tran cp0b find par('(v(p0p)+v(p0n))/2') at=75.9n
.meas tran cp1a find par('(v(p1p)+v(p1n))/2') at=63.5n
.meas tran cp1b find par('(v(p1p)+v(p1n))/2') at=75.9n
.meas tran cp2a find par('(v(p2p)+v(p2n))/2') at=63.5n
.meas tran cp2b find par('(v(p2p)+v(p2n))/2') at=75.9n
.meas tran cp3a find par('(v(p3p)+v(p3n))/2') at=63.5n
.meas tran cp3b find par('(v(p3p)+v(p3n))/2') at=75.9n

* attenuation from the code step at zero input
.meas tran att_n param='(n1b - n1a) / 0.125'
.meas tran att_p param='(p1b - p1a) / 0.125'

* transfer errors, in percent of one code step at the top plate (att x 125 mV)
.meas tran err_n_d0_v0_pct param='100 * (n0b - n0a) / (att_n * 0.125)'
.meas tran err_n_d0_v100_pct param='100 * ((n2b - n2a) + att_n * 0.1) / (att_n * 0.125)'
.meas tran err_n_d1_v100_pct param='100 * ((n3b - n3a) - att_n * 0.025) / (att_n * 0.125)'
.meas tran err_p_d0_v0_pct param='100 * (p0b - p0a) / (att_p * 0.125)'
.meas tran err_p_d0_v100_pct param='100 * ((p2b - p2a) + att_p * 0.1) / (att_p * 0.125)'
.meas tran err_p_d1_v100_pct param='100 * ((p3b - p3a) - att_p * 0.025) / (att_p * 0.125)'

* common-mode change of each top-plate pair, worst of the four cases
.meas tran cm_n_mv param='1000 * max(max(abs(cn0b - cn0a), abs(cn1b - cn1a)), max(abs(cn2b - cn2a), abs(cn3b - cn3a)))'
.meas tran cm_p_mv param='1000 * max(max(abs(cp0b - cp0a), abs(cp1b - cp1a)), max(abs(cp2b - cp2a), abs(cp3b - cp3a)))'

* reset pedestal left by the top-plate switches, read once the input has recovered
.meas tran cn0e find par('(v(n0p)+v(n0n))/2') at=63.78n
.meas tran cp0e find par('(v(p0p)+v(p0n))/2') at=63.78n
.meas tran bm0e find par('(v(b00)+v(xzero.bpn0))/2') at=63.78n
.meas tran pedestal_n_mv param='1000 * (cn0e - att_n * (bm0e - vcm) - vbn)'
.meas tran pedestal_p_mv param='1000 * (cp0e - att_p * (bm0e - vcm) - vbp)'

* bottom-plate settling 3.5 ns into d
.meas tran s0a find v(b10) at=67.5n
.meas tran s0b find v(b10) at=75.9n
.meas tran s6a find v(b16) at=67.5n
.meas tran s6b find v(b16) at=75.9n
.meas tran s7a find v(b17) at=67.5n
.meas tran s7b find v(b17) at=75.9n
.meas tran settle_uv param='1e6 * max(max(abs(s0a - s0b), abs(s6a - s6b)), abs(s7a - s7b))'

* power of one copy over the third cycle, no credit for a sinking source
.meas tran ivdd avg i(v.xzero.vsup) from=51n to=76n
.meas tran irdp avg i(v.xzero.vrdp) from=51n to=76n
.meas tran irdn avg i(v.xzero.vrdn) from=51n to=76n
.meas tran ibn avg i(v.xzero.vbn) from=51n to=76n
.meas tran ibp avg i(v.xzero.vbp) from=51n to=76n
.meas tran power_uw param='1e6 * (max(0, -vdd * ivdd) + max(0, -vrdp * irdp) + max(0, -vrdn * irdn))'
.meas tran vbn_draw_ua param='-1e6 * ibn'
.meas tran vbp_draw_ua param='-1e6 * ibp'
.end
