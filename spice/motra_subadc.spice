* MOTRA sub-ADC, ladder and six comparators
.subckt motra_subadc VINP VINN VREFP VREFN l lb a ab Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 VDD VSS

Xladder VREFP VREFN TP1 TN1 TP3 TN3 TP5 TN5 VSS motra_ladder

* comparators, thresholds -312.5 mV to +312.5 mV
* The lower three take their taps crossed, which negates the reference difference.
Xcomparator1 VINP VINN TN5 TP5 l lb a ab Q1 QB1 TQ1 VDD VSS motra_strongarm
Xcomparator2 VINP VINN TN3 TP3 l lb a ab Q2 QB2 TQ2 VDD VSS motra_strongarm
Xcomparator3 VINP VINN TN1 TP1 l lb a ab Q3 QB3 TQ3 VDD VSS motra_strongarm
Xcomparator4 VINP VINN TP1 TN1 l lb a ab Q4 QB4 TQ4 VDD VSS motra_strongarm
Xcomparator5 VINP VINN TP3 TN3 l lb a ab Q5 QB5 TQ5 VDD VSS motra_strongarm
Xcomparator6 VINP VINN TP5 TN5 l lb a ab Q6 QB6 TQ6 VDD VSS motra_strongarm
.ends motra_subadc
