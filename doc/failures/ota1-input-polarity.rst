ota1 input polarity
===================

The first ota1_loop run showed a loop phase that started at 180 degrees, so the integrator loop was positive at DC.
The input device on INP drained into the stage-one node that drives OUTN, which made OUTP minus OUTN fall with INP minus INN.
The pair drains were swapped, so INP now drives the node behind OUTP through the inverting second stage.
The loop phase now starts at 0 degrees and the phase margin is read from it directly.
