* ==============================================================================
* int1.sp    first integrator with DWA DAC and offset trim
* ==============================================================================
.subckt int1 INP INN OUTP OUTN VCM VREFP VREFN T14 T16 T18
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS

* amplifier, p-side summing node on the inverting input
xota  SUMN SUMP OUTP OUTN VCM VBN P1 P1B P2 P2B AVDD AVSS ota1

* sampling DAC and integrating array
xdac  INP INN SUMP SUMN OUTP OUTN VCM VREFP VREFN
+     SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+     P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS dac1

* offset trim
xtrim SUMP SUMN VCM T14 T16 T18 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+     P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS trim

.ends int1
