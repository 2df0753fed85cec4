## Logic benches

The calibration logic `revku_cal` is checked in Icarus against the timed real-number model `revku_model`, which closes the loop from on and code through the tank amplitude and the detector to the comparator output cmp.
The bench `rtl` in `signoff/revku.toml` runs `benches/rtl/run.sh`, which compiles both benches from source with `iverilog -g2012 -Wall`, runs them in vvp and prints the three figures of the logic rows.
A bench that does not compile or does not run to its end prints no figure, so its rows fail.
`make rtl-bench` runs the same script outside sign-off, and `make test` still runs the unit testbench of `revku_cal` with its behavioural comparator.

The bench around the model (`tb_revku.sv`) runs a 100 MHz clock and drives en and rst_n itself.

| Part | Cases | Checks |
|---|---|---|
| Trip points | final codes 0 to 31, with vref placing the comparator threshold halfway between the model's amplitudes at that code and the next | code 31 at edge 0, done rising at edge 7, at most 12 cycles from the enable edge to the final code, the final code, on held at 1, code and done held afterwards, amplitude 20 ns after the final code at 90 % or more of its final value |
| Bands and tuning | a full search in each of bands 0 to 3, then vtune at 0, 0.825, 1.65, 2.475 and 3.3 V | the search checks above, frequency falling with the band code and rising with vtune |
| en dropped | after each of edges 0 to 8 | on, code and done at 0 at once and at the next three edges, then a full search |
| rst_n asserted | after each of edges 0 to 8 | on, code and done at 0 at once and while held, then a full search after release with en low (even edges) or with en held high (odd edges) |

The reset test (`tb_reset.sv`) holds nine instances of `revku_cal` in reset with the clock running, one for each pair of en and cmp levels (0, 1 and x), and releases them with en low.
It does this once from the unknown registers of power-up and once from a search run with cmp at x, which leaves code bits unknown.
Every instance is sampled as rst_n falls, 1 ns after every clock edge for three cycles in reset, as rst_n rises and after every clock edge for four cycles after release.
unknown_outputs counts the instance samples in which any bit of on, code or done is x or z.

These figures come from `signoff sim signoff/revku.toml rtl --corner tt`, which took 13 s.
The model's parameters were still its placeholders in this run.

| Row | Figure | Limit | Value |
|---|---|---|---|
| logic_checks | rtl.checks | at least 1 | 648 |
| logic_bench | rtl.failures | at most 0 | 0 |
| logic_reset | rtl.unknown_outputs | at most 0 | 0 (of 288 instance samples) |

The planted logic fault (`tests/faults/cal_trial_kept.patch`) updates the code only on the trials before the last one, so the LSB trial is kept whatever the comparator says.
With it the bench printed 28 failures, every one a search that had to end on an even code, and `signoff run signoff/revku.toml --only faults` reported it caught by logic_bench.

## Calibration Monte Carlo

`make mc` runs `tb_mc.sv`, 1000 calibrations of the model at band 1, vtune = 1.65 V and vref = 2.88 V with a fixed seed (20261).
`make mc DRAWS=N` changes the number of draws, and `make mc MODEL_PARAMS=FILE` includes a file of defparam lines on `u_model`, such as one corner's parameters.
Each draw sets the tail DAC mismatch and the comparator offset of the model, runs a full search and records the amplitude about 60 ns after the final code, when it has settled.

The mismatch comes from two recorded transistor runs at tt.
The operating-point mismatch run of the tail current (10 fixed-seed samples) gave a calibrated-code spread of 4.6 codes, nearly all of it from the base line that the fixed segment and every unit share, and 0.02 codes from the units alone.
The bench draws one common relative error for the fixed segment and every unit, with a sigma of 4.6·I_LSB / (I_FIXED + n0·I_LSB) at the nominal code n0, and an independent error for each unit with a sigma of 0.02 / √n0.
The 30-sample trip run gave a trip amplitude of 0.9561 V mean and 16.6 mV standard deviation, differential at the tank.
The comparator offset is drawn single-ended with a sigma of 8.3 mV, and its mean is set so that the model trips at 0.9561 V.

| Draw | Sigma | Mean |
|---|---|---|
| Common tail DAC error | 6.87 % (4.6 × 40 µA / (2.6 mA + 2 × 40 µA)) | 0 |
| Unit error | 1.41 % (0.02 / √2) | 0 |
| Comparator offset, single-ended | 8.3 mV | +2.91 mV |

The amplitude error is the final amplitude less the nominal trip amplitude 2·(1 − K_DIV)·vref, 0.9619 V.
These figures come from `make mc` with the model's placeholder parameters, which took 3 minutes.

| Result | Value |
|---|---|
| Nominal code, no mismatch | 2 (0.9568 V) |
| Draws, unfinished searches | 1000, 0 |
| Calibrated code, mean and standard deviation | 2.83, 3.55 codes |
| Amplitude error, mean | +7.0 mV |
| Amplitude error, 3 sigma | 121.3 mV |
| Smallest and largest amplitude | 0.894 V, 1.175 V |
| Draws outside 0.8 to 1.1 V | 17 |

With the placeholder parameters the nominal code is 2, so every draw that needs a code below 0 ends on code 0 and lands high.
The 17 draws outside the window all lie above 1.1 V, and the result says little about the IP until the model carries the typical-corner parameters of the model bench.
