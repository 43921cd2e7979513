ota1 gain lost at ss_cold
=========================

The first cut of ota1 gave 71 dB of DC gain at tt but 39.5 dB at ss_cold.
The first-stage PMOS loads (W 20, L 1 at 25 uA) needed 1.28 V of source-gate voltage at 1.62 V and -40 C, so the stage-one outputs sat at 0.34 V and the input pair left saturation.
The loads were widened to W 60 and shortened to L 0.5, with the second-stage PMOS at the same L to keep the mirror ratio.
The stage-one outputs now sit at 0.47 V at ss_cold and the worst DC gain over the four corners is 67.8 dB.
