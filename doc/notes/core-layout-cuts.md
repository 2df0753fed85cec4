# Core layout: lost via cuts and latch-up ties

The first extraction of taildac found units of the tail array with a floating collector or base, although every drop was drawn to its track.

- Magic turns a via box into cuts on a 5 nm grid and drops the cut when the box is under 0.2 um after rounding. Pin positions taken as a share of a bar's width fell between grid points, so some 0.2 um boxes rounded to 0.195 um and wrote no cut.
- We now round every pin's access point to the 5 nm grid before the pads and cuts are placed around it, so each via box is exactly 0.2 um. Both cells then matched their schematics.

The same run failed LU.a and LU.b of the kit's deck in the two transistor rows, whose only ties sat at the row ends, more than 20 um from the middle transistors.

- The script now puts a substrate tie (nmos row) or a well tie (pmos row) before every four transistors and at the row end.
