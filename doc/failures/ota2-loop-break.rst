ota2 loop break conditioning
============================

The ota2_loop bench returned a loop gain that climbed to 190 dB above 10 kHz at tt, while the other corners looked sound.
The loop was broken with 1e12 H inductors, whose branch equations at high frequency were many decades away from the femtofarad admittances of the summing nodes, so the AC solution lost accuracy.
The DC paths of the break are now 1 GOhm resistors, and the loop phase is unwrapped from 1 kHz, where those paths no longer load the summing nodes.
Both loop benches now give smooth curves at every corner.
