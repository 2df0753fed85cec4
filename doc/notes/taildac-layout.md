# Tail DAC layout

The taildac is drawn by `layout/core.tcl` in three parts. The unit array at the top and the segment array below it are built from abutted transistors on shared straps and rails. The followers, switches, decode gates and the remaining resistors below them are placed in rows with a wiring channel under each.

## Unit array

The 64 units stand in the common-centroid map `array_map` (4 rows of 16, emp and emn interleaved) inside a ring of dummies, 6 rows by 18 columns of flipped Nx = 1 npn13G2 at the device's own width of 6.7 um. Neighbours abut, so no channel runs between units.

- Two metal5 straps under each row take the collectors, one for emp and one for emn. They change places from row to row, so that both nets see the same surroundings.
- A band of metal3 rails over each row holds one base rail and one emitter rail for every bit present in that row, and gnd for the dummies. Each unit reaches its rails with two short metal2 jumpers.
- A dummy joins its collector, base and emitter to the gnd rail.
- Straps and rails run out to metal4 spines at the sides of the cell.
- Every unit base rail, channel track and spine has an empty slot on either side, and the emitter rails lie apart from the base rails. Side by side on the 0.7 um pitch, the base lines of neighbouring bits coupled by 42 to 83 fF, and a bit that switched off pulled the bases of the bits that stayed on down with it (note on trial settling). With the slots the coupling is 12 to 27 fF, for 10479 um² more area. The emn side's unit nets take the right side, so that no rail has to cross the whole array.

## Segment array

The segment transistors (flipped Nx = 8 npn13G2, 19.65 um wide) abut in rows no wider than the unit array, six to a row today. The emp and emn devices take turns along a row, and every second row is reversed.

- Each transistor has its emitter resistor straight above it. The emitter reaches the resistor's head with one metal2 jumper, and the resistor's other head drops to a gnd rail, so the emitter nets never enter a channel.
- Two metal5 straps under each row take the collectors. The low strap runs 1.7 um lower than in the unit array, 3.1 um from the high one, to keep the emp to emn coupling down. Both straps span the whole row and change places halfway along it, the falling one passing under the rising one on metal4, so each side has the same strap length and about the same surroundings in every row.
- Between the transistors and the resistors, a band of metal3 rails holds the base rail of every segment side present in the row, and gnd next to the resistors.

A segment resistor must fit inside its transistor's column, which holds lengths up to about 15.3 um. `make layout` stops with "does not fit a segment column" otherwise.

## Rows below the arrays

| Row, from the bottom | Devices |
|---|---|
| 1 | followers QF and reference QR1, QR2 |
| 2 | NMOS: code inverters, segment decode, unit and segment pull-downs, a substrate tie every four |
| 3 | PMOS in an n-well: the same, with well ties |
| 4 | unit resistors of both sides, and CR |
| 5 | follower, collector, bleed and reference resistors |

CR (25.8 um square) sets the height of row 4 in any case, so both sides' unit resistors share that row. The row is 113 um wide at l = 5.0 um, against 130 um for the widest row (row 2). A change of the unit resistor length changes the row width ten times over, so unit resistors up to about 6.7 um leave the cell's width unchanged.

The loud nets of these rows use a 0.7 um track pitch, where colpitts keeps 1.0 um. On the right side, the emp spine is placed inside the emn spine. With emp outside, emp carried 5.7 fF more wiring capacitance than emn (d2d0c46), and with emn outside 2.2 fF more.

## Segments

Every segment is one entry of the list `segments` at the top of the script: its name, devices per side, transistor and resistor sizes, enable net and decode gates. Each device gets its own emitter resistor, and each side gets a base switch pair (`m_switch`, `m_pulldown` in the size table). The current schematic has four segments.

| Segment | Devices a side | Resistor (size table entry) | Enable |
|---|---|---|---|
| X, fixed | 4 | `r_fixed`, w = 4 um, l = 9.9 um | on_n |
| S1, step 1 | 2 | `r_step1`, w = 4 um, l = 5.2 um | step1_n |
| S2, step 2 | 1 | `r_step2`, w = 4 um, l = 6.4 um | step2_n |
| S3, step 3 | 2 | `r_step3`, w = 4 um, l = 5.9 um | step3_n |

A change of a resistor length is an edit of its entry in the size table. For the tail DAC these are `r_fixed`, `r_step1` to `r_step3`, `r_bit0` to `r_bit4` (the unit resistors, l = 5.0 um), `r_ref` (RR, l = 3.5 um), `r_collector`, `r_follower` and `r_bleed`. A change of a device count is an edit of the count in that segment's entry of `segments`, and a new segment is a new entry with its decode gates. The segment array places any number of devices and wraps its rows by itself.

## Figures

Every build comes from `make layout`. The areas are the bounding boxes of `build/layout/taildac.gds`. The wiring capacitance comes from `signoff extract signoff/revku.toml colpitts taildac`: for each net we summed every capacitor in `build/extracted/taildac.spice` that has the net at either terminal, and the total is the sum of all of them.

| | 3b3c70e | f5a761d | c1cf754 | fe838a2 | c604780 |
|---|---|---|---|---|---|
| Schematic | band 3 segment | band 3 segment | three steps | three steps | three steps |
| Segment transistors | in rows | in rows | in rows | segment array | segment array, spaced unit base lines |
| Size | 298.0 by 323.3 um | 169.2 by 257.4 um | 234.6 by 314.9 um | 176.7 by 271.7 um | 190.7 by 306.7 um |
| Area | 96328 um² | 43550 um² | 73865 um² | 48012 um² | 58491 um² |
| Wiring capacitance, all nets | 2708 fF | 2602 fF | 3970 fF | 3100 fF | 2981 fF |
| emp | 144.6 fF | 81.2 fF | 124.8 fF | 123.8 fF | 124.7 fF |
| emn | 126.4 fF | 78.5 fF | 120.8 fF | 121.6 fF | 121.8 fF |
| emp to emn | | about 18 fF | 26.3 fF | 31.3 fF | 31.5 fF |

On c604780 the spaced base lines take the area to 58491 um², 61 % of 3b3c70e, which misses the review's aim of half; emp and emn still differ by 2.4 %.

The three steps bring nine segment devices a side where the band 3 segment left five, each with a resistor of its own. Drawn in rows as before (c1cf754), their resistors widened the cell to 234.6 um. The segment array brings the area back to 50 % of 3b3c70e, and the total wiring 22 % below c1cf754. emp and emn carry about 43 fF more each than on f5a761d, 13 fF of it as added emp to emn coupling, and now differ by 1.8 %.

## Sign-off

`signoff run signoff/revku_core.toml --only drc,lvs,faults` on commit 9fdabb1 passed DRC and LVS for both cells, and LVS caught the planted fault (one emn unit of bit 4 with a capital letter in the map). The core bench ran at tt and fast_cold only (`signoff sim signoff/revku_core.toml core --corner tt,fast_cold` on commit fe838a2, whose GDS is the same), because slow_hot waits for the tail design.

| Corner | Band 3 start | Band 0 start | start_ok |
|---|---|---|---|
| tt | 6.24 ns | 5.50 ns | 1 |
| fast_cold | 3.86 ns | 3.37 ns | 1 |

## Start-up at slow_hot with the band 3 segment

This section holds the runs made on f5a761d, before the steps replaced the band 3 segment. At slow_hot band 3 did not oscillate by the end of the run and band 0 took 23.2 ns, against 20 ns. We reran the core bench at slow_hot with `signoff sim`: with `--schematic`, with one cell's layout set to "" in a copy of the configuration in build/, and in a copy of commit 3b3c70e.

| colpitts | taildac | Band 3 | Band 0 |
|---|---|---|---|
| schematic | schematic | no oscillation | 16.26 ns |
| extracted | schematic | no oscillation | 18.86 ns |
| schematic | extracted | no oscillation | 19.96 ns |
| extracted | extracted, earlier layout (3b3c70e) | no oscillation | 25.54 ns |
| extracted | extracted | no oscillation | 23.21 ns |

- Band 3 failed on the schematic too, so it was a failure of the circuit, as the crossings row of the pending list records for the whole circuit with ss devices at 85 C. No layout could mend it, which is why the segment was redesigned.
- Band 0 passed on the schematic and lost about 3.7 ns to the taildac wiring and 2.6 ns to the colpitts wiring.
- The emp to emn coupling counts twice in the differential mode. The two metal5 straps under each unit row run 1.4 um apart, so spacing them wider, as the segment array now does, is a candidate if band 0 at slow_hot still misses 20 ns with the steps.
