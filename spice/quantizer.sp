* ==============================================================================
* quantizer.sp    eight comparators on the reference ladder
* ==============================================================================
.subckt quantizer INP INN VREFP VREFN P1 VBN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 T2 T4 AVDD AVSS

* ladder
xladder VREFP VREFN T9 T11 T13 T15 T17 T19 T21 T23 T4 T2 AVSS ladder

* comparators, threshold -0.35 V to +0.35 V differential, preamplifier tails from VBN
*        INP INN REFP REFN CLK VBN OUT OUTB   AVDD AVSS
xcomp1   INP INN T9  T23  P1  VBN TH0 OUTB1  AVDD AVSS comparator
xcomp2   INP INN T11 T21  P1  VBN TH1 OUTB2  AVDD AVSS comparator
xcomp3   INP INN T13 T19  P1  VBN TH2 OUTB3  AVDD AVSS comparator
xcomp4   INP INN T15 T17  P1  VBN TH3 OUTB4  AVDD AVSS comparator
xcomp5   INP INN T17 T15  P1  VBN TH4 OUTB5  AVDD AVSS comparator
xcomp6   INP INN T19 T13  P1  VBN TH5 OUTB6  AVDD AVSS comparator
xcomp7   INP INN T21 T11  P1  VBN TH6 OUTB7  AVDD AVSS comparator
xcomp8   INP INN T23 T9   P1  VBN TH7 OUTB8  AVDD AVSS comparator

.ends quantizer
