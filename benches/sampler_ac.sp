sampler group delay in track

.param vbn = {vdd < 1.7 ? 0.72 : (vdd > 1.9 ? 0.66 : 0.69)}
.param vbp = {vdd < 1.7 ? 0.24 : (vdd > 1.9 ? 0.30 : 0.26)}
* boosted gate overdrive in track, as the bootstrap holds it with this load
.param vboost = {0.83 * vdd}

vsup VDD 0 {vdd}
vinp inps 0 dc {vcm} ac 1
vinn inns 0 dc {vcm}
rinp inps VINP 50
rinn inns VINN 50

* reset levels as ideal sources, so their currents are the top-plate currents
vbn VBN 0 {vbn}
vbp VBP 0 {vbp}
vrdp VRDP 0 {vrdp}
vrdn VRDN 0 {vrdn}

* track state
vs s 0 {vdd}
vsb sb 0 0
vse se 0 {vdd}
vseb seb 0 0
vd d 0 0
vdb db 0 {vdd}
vtm TM 0 0
vq Q 0 0

* A boost capacitor has no DC state, so the boosted gates are held at their
* tracking level here, following their own switch terminal.
egp xsampler.gateP boostp VINP 0 1
vgp boostp 0 {vboost}
egn xsampler.gateN boostn VINN 0 1
vgn boostn 0 {vboost}

xsampler VINP VINN BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN VBN VBP s sb se seb VDD 0 motra_sampler
xsubdac BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7
+ XNP XPP XNN XPN Q Q Q Q Q Q Q Q Q Q Q Q TM d db VRDP VRDN VDD 0 motra_subdac

* stand-in for the amplifier's MOSCAP gates
cgn1 XNP 0 0.2p
cgn2 XNN 0 0.2p
cgp1 XPP 0 0.2p
cgp2 XPN 0 0.2p

* top-plate currents of the P side as voltages
hn sensen 0 vbn 1
hp sensep 0 vbp 1

.save v(sensen) v(sensep)
.ac lin 3 5.1e6 5.3e6
.meas ac phn1 find vp(sensen) at=5.1e6
.meas ac phn2 find vp(sensen) at=5.3e6
.meas ac php1 find vp(sensep) at=5.1e6
.meas ac php2 find vp(sensep) at=5.3e6
.meas ac delay_n_ns param='-1e9 * (phn2 - phn1) / (6.283185 * 0.2e6)'
.meas ac delay_p_ns param='-1e9 * (php2 - php1) / (6.283185 * 0.2e6)'
.meas ac group_delay_ns param='max(delay_n_ns, delay_p_ns)'
.end
