* ==============================================================================
* int2.sp    second integrator with thermometer DAC
* ==============================================================================
.subckt int2 INP INN OUTP OUTN VCM VREFP VREFN
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS

* amplifier, p-side summing node on the inverting input
xota  SUMN SUMP OUTP OUTN VCM VBN P1 P1B P2 P2B AVDD AVSS ota2

* sampling DAC and integrating array
xdac  INP INN SUMP SUMN OUTP OUTN VCM VREFP VREFN
+     TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7
+     P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS dac2

.ends int2
