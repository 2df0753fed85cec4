# Stress scan coverage on the extracted core

The stress figures (vce_max_v, vbc_max_v, vce_run_v, vbc_run_v and their start-up and idle forms) take the highest junction voltage over every HBT of the IP. The probe list that the cal bench saved was written from the schematic netlists, while signoff simulates the drawn core from its extraction, which renumbers the taildac's devices (X74 and so on). So 144 of the 190 junction vectors of the CI cal waveforms were zero at every point: all four tail followers, all eight fixed-segment devices and 60 of the 62 tail units. A zero vector never wins a maximum, so those devices were silently left out, and the datasheet's "every HBT of the IP" was untrue.

We fixed it in three places:
- `make probes` writes the probe list from the netlists that signoff simulates: the extracted colpitts and taildac (from `signoff extract`) and the schematics of the other blocks. `PROBE_VIEW=schematic` lists the schematics instead, for runs with `--schematic`.
- scripts/measure.py reads the device list of the run from the run's own deck (run.sp in the run folder, from the top-level instance down through every subcircuit) and fails when a device has no vector, a vector is constant over the run, or the waveform holds a junction vector of a device that the deck does not have.
- A device whose collector, base and emitter sit on one net (a dummy of the tail array) is counted and named in the note line, not scanned, because its junctions are zero by construction.

On the extracted core the scan reads 81 HBTs and counts 46 dummies. The extraction writes the eight units of bit 3 on each side as one device with Nx = 8, because they share every terminal, so the count is lower than the schematic's 95 with the same devices covered. The tests in tests/test_hbt_probes.py and tests/test_measure.py show the failure on a missing, constant or stray vector.

The stress figures that earlier notes and the datasheet quoted were read again from the full scan, and the places that quoted them were corrected to the figures of the CI run that the README names.
