* ==============================================================================
* int2.sp    second integrator with thermometer DAC
* ==============================================================================
.subckt int2 INP INN OUTP OUTN VCM VREFP VREFN
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS

* amplifier, p-side summing node on the inverting input
xota  SUMN SUMP OUTP OUTN VCM VBN P1 P1B P2 P2B BT1 BOP BON AVDD AVSS ota2

* sampling DAC and integrating array
xdac  INP INN SUMP SUMN OUTP OUTN VCM VREFP VREFN
+     TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7
+     BT1 P1B BSP P1DB BT2 P2B P2D P2DB BSN AVDD AVSS dac2

* bootstrapped gates of the switches that pass the input, VCM or an output
xbsp  P1D P1DB INP  BSP AVDD AVSS bootstrap
xbsn  P1D P1DB INN  BSN AVDD AVSS bootstrap
xbt1  P1  P1B  VCM  BT1 AVDD AVSS bootstrap
xbt2  P2  P2B  VCM  BT2 AVDD AVSS bootstrap
xbop  P2  P2B  OUTP BOP AVDD AVSS bootstrap
xbon  P2  P2B  OUTN BON AVDD AVSS bootstrap

.ends int2
