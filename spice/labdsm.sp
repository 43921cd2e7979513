* ==============================================================================
* labdsm.sp    second-order delta-sigma modulator macro
* ==============================================================================
.include int1.sp
.include int2.sp
.include quantizer.sp

.subckt labdsm AVDD AVSS DVDD DVSS INP INN VREFP VREFN VCM IBIAS CLK RST_N DWA_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DOUT2 DOUT3

* bias and clocks
xbias  IBIAS VBN AVDD AVSS bias
xclock CLK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS clockgen

* loop
xint1  INP INN OUT1P OUT1N VCM VREFP VREFN T2 T4
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+      P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS int1
xint2  OUT1P OUT1N OUT2P OUT2N VCM VREFP VREFN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7
+      P1 P1B P1D P1DB P2 P2B P2D P2DB VBN AVDD AVSS int2
xquant OUT2P OUT2N VREFP VREFN P1 VBN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 T2 T4
+      AVDD AVSS quantizer

* ------------------------------------------------------------------------------
* DWA logic
* ------------------------------------------------------------------------------
xio    P1 RST_N DWA_EN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 DQ0 DQ1 DQ2 DQ3
+      DCLK DRST_N DEN DTH0 DTH1 DTH2 DTH3 DTH4 DTH5 DTH6 DTH7 DOUT0 DOUT1 DOUT2 DOUT3
+      DVDD DVSS dwaio

atolog [DTH7 DTH6 DTH5 DTH4 DTH3 DTH2 DTH1 DTH0 DEN DRST_N DCLK]
+      [bth7 bth6 bth5 bth4 bth3 bth2 bth1 bth0 ben brst_n bclk] labdsm_to_logic
adwa   [bth7 bth6 bth5 bth4 bth3 bth2 bth1 bth0 ben brst_n bclk]
+      [bq3 bq2 bq1 bq0 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0] labdsm_dwa
atoana [bq3 bq2 bq1 bq0 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0]
+      [DQ3 DQ2 DQ1 DQ0 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0] labdsm_to_analog

* Bridge thresholds follow DVDD through the corner parameter dvdd, since
* XSPICE bridges can't read a node.
.model labdsm_to_logic  adc_bridge in_low='0.4 * dvdd' in_high='0.6 * dvdd' rise_delay=1n fall_delay=1n
.model labdsm_dwa       d_cosim    simulation="$ROOT/build/cosim/dwa_cosim.so" delay=1n
.model labdsm_to_analog dac_bridge out_low=0 out_high={dvdd} out_undef='dvdd / 2' t_rise=1n t_fall=1n

.ends labdsm
