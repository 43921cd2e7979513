* ==============================================================================
* int1.sp    first integrator with DWA DAC and offset trim
* ==============================================================================
.subckt int1 INP INN OUTP OUTN VCM VREFP VREFN T2 T4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS

* amplifier, p-side summing node on the inverting input
xota  SUMN SUMP OUTP OUTN VCM VBN P1 P1B P2 P2B BT1 BOP BON AVDD AVSS ota1

* sampling DAC and integrating array
xdac  INP INN SUMP SUMN OUTP OUTN VCM VREFP VREFN
+     SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+     BT1 P1B BSP P1DB BT2 P2B P2D P2DB BSN AVDD AVSS dac1

* offset trim
xtrim SUMP SUMN VCM VREFN T2 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+     BT1 P1B P1D P1DB BT2 P2B P2D P2DB AVDD AVSS trim

* bootstrapped gates of the switches that pass the input, VCM or an output
xbsp  P1D P1DB INP  BSP AVDD AVSS bootstrap
xbsn  P1D P1DB INN  BSN AVDD AVSS bootstrap
xbt1  P1  P1B  VCM  BT1 AVDD AVSS bootstrap
xbt2  P2  P2B  VCM  BT2 AVDD AVSS bootstrap
xbop  P2  P2B  OUTP BOP AVDD AVSS bootstrap
xbon  P2  P2B  OUTN BON AVDD AVSS bootstrap

.ends int1
