# Bias start-up stuck at the slow corner

At slow (-40 C) with the 10 us supply ramp, the bias core stopped at a false point with only 2.8 uA in the CTAT resistors. The start-up sense resistor was rhigh, whose spread let the sense node reach 2.4 V and switch the start-up kick off before the loop had left the zero-current state.

We made the sense resistor a 300 kohm rppd, which keeps the kick on below 4 uA and off above 10 uA. The bias bench then printed start_ok = 1 at tt, slow and fast. The slip is kept as the planted fault of the bias bench.

## The planted fault's run that stopped

In the clean-clone CI run on commit 2a72ee0 the bias bench passed at all five corners, but the faults check failed: with the planted fault, the fast supply ramp at slow_hot stopped at 43 ns on a time step too small in the bias core (q5), so that run gave no figure and signoff could not count the row as failed, although the faulted bias printed start_ok = 0 at tt, slow and fast_cold.

Cause. The bench's transients asked for a 10 ns output step, which also sets ngspice's first time step, too coarse for a bias that leaves its zero-current state late. Fix: both ramps now use a 1 ns step, which only makes the runs finer. `signoff sim` of the bias bench then gave start_ok = 1 at all five corners on the design, and on a copy with the fault's patch applied start_ok = 0 at tt, slow and fast_cold and 1 at fast and slow_hot, with no run stopped.
