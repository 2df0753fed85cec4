# Tail DAC layout

The taildac is drawn by `layout/core.tcl` in two parts. The unit array at the top is built from abutted unit cells on shared straps and rails. The switches, resistors, followers and segment transistors below it are placed in rows with a wiring channel under each, as before.

## Unit array

The 64 units stand in the common-centroid map `array_map` (4 rows of 16, emp and emn interleaved) inside a ring of dummies, 6 rows by 18 columns of flipped Nx = 1 npn13G2 at the device's own width of 6.7 um. Neighbours abut, so no channel runs between units.

- Two metal5 straps under each row take the collectors, one for emp and one for emn. They change places from row to row, so that both nets see the same surroundings.
- A band of metal3 rails over each row holds one base rail and one emitter rail for every bit present in that row, and gnd for the dummies. Each unit reaches its rails with two short metal2 jumpers.
- A dummy joins its collector, base and emitter to the gnd rail.
- Straps and rails run out to metal4 spines at the sides of the cell. The emn side's unit nets take the right side, so that no rail has to cross the whole array.

## Rows below the array

| Row, from the bottom | Devices |
|---|---|
| 1 | followers QF and reference QR1, QR2 |
| 2 | NMOS: code inverters, segment decode, unit and segment pull-downs, a substrate tie every four |
| 3 | PMOS in an n-well: the same, with well ties |
| 4, 5 | unit resistors, one row a side, CR at the end of the emn row |
| 6 | segment, follower, collector and reference resistors |
| 7, 8 | segment transistors, one row a side, with the side's bleed resistor |

The loud nets of these rows use a 0.7 um track pitch, where colpitts keeps 1.0 um.

## Segments

Every segment (today the fixed segment X and the band 3 segment B) is one entry of the list `segments` at the top of the script: its name, devices per side, transistor and resistor sizes, enable net and decode gates. Each device gets its own emitter resistor, and each side gets a base switch pair (`m_switch`, `m_pulldown` in the size table). A new segment, a device count or a resistor length is an edit of that list and the size table. Segment transistors wrap to a new row after five, resistors after sixteen.

## Figures

Both builds come from `make layout`. The areas are the bounding boxes of `build/layout/taildac.gds`. The wiring capacitance comes from `signoff extract signoff/revku.toml colpitts taildac`: for each net we summed every capacitor in `build/extracted/taildac.spice` that has the net at either terminal, and the total is the sum of all of them. "Before" is commit 3b3c70e.

| | Before | After |
|---|---|---|
| Size | 298.0 by 323.3 um | 169.2 by 257.4 um |
| Area | 96328 um² | 43550 um² |
| Wiring capacitance, all nets | 2708 fF | 2602 fF |
| emp | 144.6 fF | 81.2 fF |
| emn | 126.4 fF | 78.5 fF |

emp and emn now differ by 3.4 %, where they differed by 14 %. Most of the remaining wiring sits on the unit base and emitter nets of bits 2 to 4 (100 to 170 fF each), which run in every array row.

The tune bench at tt on the extracted core (`signoff sim signoff/revku.toml tune --corner tt`) gave 12.379 to 14.601 GHz with the new layout, against 12.366 to 14.569 GHz with the earlier one, so the lighter emitter nets raise the tank frequency by 0.1 to 0.2 %.

## Sign-off

`signoff run -j 2 signoff/revku_core.toml` on commit f5a761d (21 minutes on two cores) passed lock, DRC, LVS and pex. The planted fault (one emn unit of bit 4 with a capital letter in the map) was caught by LVS. The core start-up row failed at slow_hot.

| Corner | Band 3 start | Band 0 start | start_ok |
|---|---|---|---|
| tt | 9.52 ns | 5.65 ns | 1 |
| slow | 7.20 ns | 5.00 ns | 1 |
| fast | 10.13 ns | 5.77 ns | 1 |
| slow_hot | no oscillation | 23.21 ns | 0 |
| fast_cold | 3.35 ns | 2.60 ns | 1 |

## Start-up at slow_hot

At slow_hot band 3 does not oscillate by the end of the run and band 0 takes 23.2 ns, against 20 ns. We reran the core bench at slow_hot with `signoff sim`: with `--schematic`, with one cell's layout set to "" in a copy of the configuration in build/, and in a copy of commit 3b3c70e.

| colpitts | taildac | Band 3 | Band 0 |
|---|---|---|---|
| schematic | schematic | no oscillation | 16.26 ns |
| extracted | schematic | no oscillation | 18.86 ns |
| schematic | extracted | no oscillation | 19.96 ns |
| extracted | extracted, earlier layout (3b3c70e) | no oscillation | 25.54 ns |
| extracted | extracted | no oscillation | 23.21 ns |

- Band 3 fails on the schematic too, so it is a failure of the circuit, as the crossings row of the pending list records for the whole circuit with ss devices at 85 C. No layout can mend it, and the band 3 segment is being redesigned.
- Band 0 passes on the schematic and loses about 3.7 ns to the taildac wiring and 2.6 ns to the colpitts wiring. The new array took 2.3 ns back from the earlier layout.
- About 18 fF of the wiring on emp is coupling to emn, which counts twice in the differential mode. The two metal5 straps under each unit row run 1.4 um apart, so spacing them wider is a candidate if band 0 at slow_hot still misses 20 ns after the segment change.
