.. ==============================================================================
.. trim-clock-line-offset.rst    offset from the trim's clock lines
.. ==============================================================================

Offset from the trim's clock lines
==================================

The first extracted trim injected 2.55 fC of differential charge into held
summing nodes at code 0, about one trim step, where the schematic injects
none. The P1, P1B, P2 and P2B lines of the top-plate switches rose from the
bottom pins through the whole n half but stopped in the p half, so P2
coupled 0.71 fF onto TOPN against 0.05 fF onto TOPP, and more onto SUMN
than onto SUMP. The four lines now run the full height of the cell and
cross both halves alike, and the code-0 charge fell to 0.19 fC. The four
clock lines of ota1's CMFB switches were drawn the same way.
