# Tune edges at code 3 with the band steps

The tune bench takes each band's upper edge at code 3 and its lower edge at code 28, the ends of the calibrated range, because every edge moves by about 0.3 % between them. In the clean-clone CI run on commit c88dd50 the band 0 upper edge (vtune = vcc, code 3) did not hold its oscillation at tt, fast and slow_hot: the kicked tank decayed from 0.19 V, 0.13 V and 0.02 V after the kick to 0.13 V, 0.03 V and 24 uV at the end. The run fails in measure.py, so cover_high, cover_overlap and pushing have no figure at those corners.

Cause. The band steps moved most of the tail current out of the fixed segment. Band 0 has only the fixed segment, now four devices over 12 um of rppd (about 0.66 mA per side at tt), so code 3 gives about 0.78 mA per side, near or under the start-up current of the core in band 0. Before the steps the fixed segment alone gave 1.5 to 1.9 mA per side, and code 3 always held.

Fix (not yet made). Band 0 never calibrates near code 3 with this tail: the search ends on codes 10 to 24 in band 1 and is planned to sit in the upper half of the range in band 0. The tune edges should be taken at the lowest and highest codes that the search can end on in each band at each corner, from the cal band points, or band 0 needs a larger share of fixed current. Either change needs the band 0 cal points at every corner first, which have not been run on the extracted core.
