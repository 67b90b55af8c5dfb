* MOTRA reference ladder
.subckt motra_ladder VREFP VREFN TP1 TN1 TP3 TN3 TP5 TN5 VSS

* segments, VREFN up to VREFP
* 2.85 x 7.51 um is about 1 kohm (115 ohm head, 885 ohm body). At 2.85 um the
* head and body mismatch give about 0.6 % a segment, 1 mV of threshold at 3 sigma.
Xsegment1 tap1 VREFN VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment3 TN5 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment4 tap4 TN5 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment5 TN3 tap4 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment6 tap6 TN3 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment7 TN1 tap6 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment8 tap8 TN1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment9 TP1 tap8 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment10 tap10 TP1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment11 TP3 tap10 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment12 tap12 TP3 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment13 TP5 tap12 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment14 tap14 TP5 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment15 tap15 tap14 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
Xsegment16 VREFP tap15 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51

* tap decoupling
* Each tap feeds the reference gates of two comparators. About 1 pF holds their
* kickback near 1 mV and still settles through the ladder (4 kohm) within a reset.
Xdecouple_TP1 TP1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xdecouple_TN1 TN1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xdecouple_TP3 TP3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xdecouple_TN3 TN3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xdecouple_TP5 TP5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xdecouple_TN5 TN5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimate
Cwire_TP1 TP1 VSS 5f
Cwire_TN1 TN1 VSS 5f
Cwire_TP3 TP3 VSS 5f
Cwire_TN3 TN3 VSS 5f
Cwire_TP5 TP5 VSS 5f
Cwire_TN5 TN5 VSS 5f
.ends motra_ladder
