# Bias start-up stuck at the slow corner

At slow (-40 C) with the 10 us supply ramp, the bias core stopped at a false point with only 2.8 uA in the CTAT resistors. The start-up sense resistor was rhigh, whose spread let the sense node reach 2.4 V and switch the start-up kick off before the loop had left the zero-current state.

We made the sense resistor a 300 kohm rppd, which keeps the kick on below 4 uA and off above 10 uA. The bias bench then printed start_ok = 1 at tt, slow and fast. The slip is kept as the planted fault of the bias bench.
