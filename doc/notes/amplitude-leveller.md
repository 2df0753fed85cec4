# Amplitude leveller

After calibration the code stays where the search left it, while the swing at that code follows temperature, supply and vtune.
The leveller closes a slow loop around the same detector outputs that the comparator reads. It integrates vpk against vrp and trims the tail reference so that the swing returns to the detector's trip point.
It was drawn as a schematic leaf built from sg13_hv MOS devices only, so it would add no HBT to the stress scan.
It is kept on the branch `level` (commit 354c039, `xschem/leveller.sch`) and is not in the design, because its open points below and the plan's choice of digital tracking stand against placing it.

## Circuit

| Port | Direction | Use |
|---|---|---|
| vpk, vrp | in | detector peak and replica outputs |
| track | in | 1.2 V logic, high to track, low to hold |
| trim | in/out | to pi2 of bias |
| vcc, vddd, gnd | supply | |

On the branch, bias has a last port pi2, the diode node of M30 that sets the 100 uA copy M31 through the R21 and C7 gate filter.
The trim current enters before the gate filter, so its noise above 40 kHz is filtered together with M30's.

- A level shifter (M1 to M6) turns track into track_hv, a vcc-level signal.
- Both loop inputs pass through the same 20 kohm and 50 fF low-pass (1 ns), so the pair sees the mean of vpk and not the detector ripple.
- The integrator is a weak-inversion NMOS pair with a PMOS mirror, about 90 nA of tail at tt, into C2 (6 pF). Its transconductance is 1.3 uS at tt and 1.0 to 1.9 uS over the corners.
- The trim stage is an NMOS pair at about 28 uA of tail that compares the integrator with zero, a 0.65 vcc divider tap. Side A is mirrored twice and sinks current from pi2, and side B is mirrored once and sources into it, so the net trim is nil at balance.
- With track low, M10 and M16 cut both tails and M15 ties the integrator to zero, so the loop restarts from no correction.

The loop crossover is about 10 kHz at tt, a quarter of the 40 kHz pole of the pi2 gate filter.

## Method

The loop settles in tens of microseconds, which no transient of the tank can cover at a 2 ps step.
We split it into two kinds of run.

The decks below were scratch decks on the branch `level` (commit 354c039), run by a scratch script, and are not kept in the project.

- The steady state comes from held transients of the analog blocks (a copy of the hold bench's deck with the leaf added, 25 ns at 2 ps, extracted core, band 1, code held from the start) with the integrator forced to zero plus delta by an ideal source. Each case first runs with track low, then at two or three values of delta. The steady state is the delta where the mean of vpk - vrp over 13 to 25 ns equals the integrator's own DC input offset, read from a DC sweep of the leaf with bias at the same corner. A final transient at that delta gives the swing and the stress. Every one of the 98 HBTs of the netlist is scanned from 5 ns on, as in the hold bench.
- The step response comes from a deck that runs the real bias and leveller with a linear plant in place of the core and detector. vpk - vrp follows the vb_dac current along the secant of the held runs. Track rises at 5 us with the untrimmed error, and at 250 us a further 2 mV step of the error gives the small-signal response.

The noise comes from a copy of the tail-noise deck of the model benches with the leaf added and the integrator held by an ideal source.

## Steady state

Runs on the branch `level` (commit 354c039), held at the given temperature and supply.
The swing is half the peak-to-peak of outp - outn per cycle, averaged over 13 to 25 ns.
The trim is the change of the vb_dac current from the untrimmed value.

| Case | Held at | Swing, track low | Swing, loop settled | Trim | vpk - vrp, offset | Vce max | Vbc max |
|---|---|---|---|---|---|---|---|
| tt, code 12 | 27 C, 3.3 V, vtune = vcc/2 | 0.964 V | 0.982 V | +1.5 % | +2.1 mV, +1.5 mV | 1.333 V | 0.054 V |
| slow, code 13 | 85 C, 3.135 V, vtune = vcc/2 | 0.659 V | 0.993 V | +19.6 % | 0.0 mV, -0.3 mV | 1.413 V | 0.140 V |
| slow_hot, code 22 | -40 C, 3.465 V, vtune = vcc/2 | 1.244 V | 0.980 V | -21.0 % | +2.9 mV, +3.0 mV | **1.511 V** | 0.102 V |
| fast, code 10 | vtune = 0 | 0.791 V | 0.982 V | +14.7 % | +2.3 mV, +1.6 mV | 1.338 V | 0.017 V |
| fast_cold, code 9 | vtune = 0 | 0.822 V | 0.970 V | +16.4 % | +1.2 mV, +1.1 mV | 1.369 V | 0.114 V |
| fast_cold, code 9 | vtune = vcc | 1.062 V | 0.957 V | -9.7 % | +1.9 mV, +1.9 mV | 1.369 V | 0.115 V |

With track low the six cases reach 1.325 to 1.455 V Vce and 0.012 to 0.203 V Vbc.

- Every settled swing lies within 0.957 to 0.993 V, against 0.659 to 1.244 V untrimmed. The spread that is left is the detector's own trip point, which differs by a few percent between corners and tuning points, and up to about 1 % from the integrator's offset.
- The trim range scales with the leaf's own 2 uA bias, which comes from rhigh and vcc. It spans -31 to +30 % at tt but only about +20 % at slow and -21 % at slow_hot, against -42 to +43 % at fast_cold. Both slow cases settle at the end of the range, so they have no margin left.
- At slow_hot the tail follower X193 of taildac, whose base is vb_dac, reaches 1.511 V when the reference drops by 21 %, against 1.455 V untrimmed. It stays at or below 1.499 V down to a trim of -16.6 %, where the swing is 1.038 V.

## Step response

| Corner | Step | Overshoot | Settled to 10 % | to 2 % | to 1 % |
|---|---|---|---|---|---|
| tt | 138.9 to 141.0 uA | none | 42 us | 61 us | 69 us |
| tt, 2 mV small step | 0.84 uA | none | 35 us | 54 us | |
| slow (85 C, 3.135 V) | 139.8 to 166.8 uA | 0.2 % | 85 us | 165 us | 192 us |
| fast_cold | 124.9 to 145.4 uA | 0.3 % | 21 us | 28 us | 31 us |
| fast_cold, 2 mV small step | 0.98 uA | 0.3 % | 20 us | 27 us | |

The times count from track rising, and each bench took about 5 s.
At slow the integrator slews to the edge of the trim range, where the trim stage has little gain left. Going from 10 % to 2 % there takes 80 us and the small step barely moves the current (0.08 uA).

## Noise and current

Tail current noise at 1 MHz, band 1, tail-noise deck at 1 V per A.

| Corner | Without the leaf | Track low | Track high, zero | Trim +0.3 V | Trim -0.3 V |
|---|---|---|---|---|---|
| tt, code 12 | 0.14314 nA/rtHz | 0.14314 | 0.14321 | 0.14358 at 4.33 mA | 0.14264 at 3.02 mA |
| slow, code 13 | 0.12442 nA/rtHz | 0.12442 | 0.12444 | 0.12482 at 4.17 mA | 0.12403 at 3.22 mA |

At balance the leaf adds 0.05 % at tt. With a trim the noise follows the tail current, as it does for the reference's own copies.
The leaf draws 61 uA from vcc at tt with track high (39 uA at slow) and 3.6 uA with track low, the bias resistor and the zero divider.
With track low the trim current is 4 pA at tt, 0.3 nA at fast and at most 16 pA at the other corners (DC), and vb_dac carries its untrimmed 138.92 uA at tt.

## Open points

- The trim tail must follow the reference, for example from a copy of vgp, so that the range stays near +/-30 % at slow and slow_hot.
- The negative trim must stop near -16 % of the reference to keep X193 at or below 1.5 V at slow_hot held cold, or the follower's headroom must come from elsewhere, since taildac is drawn.
- The integrator's offset has not been run under mismatch. Its systematic part (1 to 3 mV) is 0.4 to 1.1 % of swing.
- The leaf was never placed in the top cell, where track would come from done. No closed-loop transient of the whole circuit has been run.
