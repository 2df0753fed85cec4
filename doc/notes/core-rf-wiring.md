# Core layout after the tail DAC change

The layout script was brought to the current taildac schematic (longer unit and fixed-segment resistors, a wide rppd reference resistor, rhigh follower sinks, rppd collector resistors of 2 um, and L = 0.5 um for the code inverters and unit pull-downs). Both cells then passed DRC and LVS, and we went after the wiring on the tank and emitter nets.

- Quiet nets (outp, outn, emp, emn) now run on metal5 tracks, two empty tracks away from the other nets, still next to the devices.
- Their spines come first at the side of the cell, with two empty slots either side, so that no track of another net crosses them. In taildac they sit on the right, away from the spines of the switch and bias nets, and the bleed resistors moved into the row of the fixed segment so that the emitter spines no longer reach the resistor rows.
- The tail units are drawn flipped, with the collector next to the channel, which shortens the collector drop.

Wiring capacitance per net, summed over every coupling in the extracted netlists (signoff pex):

| Net | Cell | Before | After |
|---|---|---|---|
| outp, outn | colpitts | 17.1 fF | 14.8 fF |
| emp, emn | colpitts | 34.0 fF | 26.7 fF |
| midp, midn | colpitts | 9.5 fF | 9.6 fF |
| emp | taildac | 150.5 fF | 132.5 fF |
| emn | taildac | 147.5 fF | 115.9 fF |

The tune bench at tt on the extracted core (bias, tuning, buffer and detector from their schematics) gave 12.259 to 14.416 GHz, with 208 MHz of band overlap and 25.4 MHz/V pushing.

About half of what is left on emp and emn in taildac goes to ground, and another 20 fF is coupling between emp and emn where their metal5 tracks run side by side through the unit array. The base nets of bits 3 and 4 add 13 to 22 fF, most of it within the unit transistors and their drops.

## Start-up in band 3 and the centre tap

The core bench on this layout first gave 23.1 ns in band 3 at tt and 26.1 ns at slow, against 20 ns (17.6 ns at fast), and the schematic gave 17.6 ns at tt and 28.3 ns at slow.
That bench still carried its own copy of the centre-tap rsil at the old size of 0.42 ohm (see the note on the centre-tap resistor), so the in-phase mode grew beside the differential one and slowed its start.

- The centre tap now lives inside the coil's subcircuit, so every bench takes the same 8.4 ohm resistor.
- The core bench on the extracted core then gave 15.3 ns at tt, 10.0 ns at slow and 17.6 ns at fast in band 3, and 6.0, 5.3 and 6.2 ns in band 0 (`signoff sim signoff/revku_core.toml core`), so start_ok is 1 at every corner. Band 3 at fast keeps the least margin.
