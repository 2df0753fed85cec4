# Comparator at ss, 85 C and 3.135 V

At the ss_hot and ss_bcs_hot crossings the comparator bench failed after two right decisions. The high output read 0.71 V and later 0.44 V, and the low output 0.12 V and later 0.26 V.

- These were not wrong decisions but late ones. The bench takes each decision from 1 ns after the strobe, and at that crossing cmp crossed half supply 0.90 to 0.96 ns after the strobe, so the first point of each window caught the edge. The smaller inputs (+1 and +0.5 mV) regenerate more slowly, which is why the later decisions read worse.
- The rising edge was the slow one. set pulled cmpb down through M32, and only then did the lv PMOS M35 raise cmp into 10 fF at 1.08 V. The falling edge has M33 on cmp directly.
- The latch itself left its common mode near 1.4 V for about 0.15 ns before it split, because its 1 um cross-coupled devices carried the set and rst inverters and the precharge drains as a fixed load. The losing side's inverter rose to 0.5 V meanwhile.

We added M38 and M39, hv NMOS pull-ups from vddd gated by set and rst, so cmp rises as soon as set does. The cross-coupled pair went to 4 um (NMOS) and 2 um (PMOS), the latch input pair and its tail to 8 um, the precharge devices to 1 um and the set and rst inverters to 1.6/3 um at the same ratio. The level shifter stays as it was, because a wider strobe inverter slowed lsb by more than it saved.

The comparator bench now gives these delays from the strobe to cmp at half supply on the schematic. Every decision is right at every corner and crossing.

| Run | Delay (ns) | icc (uA) |
|---|---|---|
| tt | 0.564 | 99.5 |
| slow | 0.714 | 87.5 |
| fast | 0.504 | 114.9 |
| ss_hot | 0.846 | 91.3 |
| ss_bcs_hot | 0.846 | 91.8 |

The comparator draws about 20 uA more from vcc than before. At ss_hot the margin to the bench's 1 ns window is about 0.1 ns, and the 5 ns to the next rising edge is far off.
