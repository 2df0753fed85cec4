# Band 3 start-up at the corners

The fixed segment must start band 3 (vtune = 0) at code 0 in every corner, and the plan asks for a loop gain of 1.15 or more there, so that a low trial shrinks the oscillation without stopping it.
The startup bench (core, tank and loading blocks, schematic) reads the loop gain as 1 + (growth rate)/(decay rate): the growth of a 4 fC kick from 20 mV to 80 mV at code 0, over the decay of a 40 fC kick with the tail off.

| Corner | Decay rate | Growth rate, code 0 | Loop gain, code 0 | Band 3, code 0 at 16 ns | Band 3, code 31 at 16 ns |
|---|---|---|---|---|---|
| tt | 4.55 /ns | 0.96 /ns | 1.21 | 0.579 V | 0.873 V |
| slow | 4.39 /ns | 1.59 /ns | 1.36 | 0.691 V | 0.928 V |
| fast | 4.77 /ns | 0.64 /ns | 1.13 | 0.511 V | 0.877 V |

Band 3 starts at code 0 in every corner and at the top code at slow.
At fast the loop gain is 1.13, under the planned 1.15. The same fixed segment gives band 1 its code-0 amplitude at fast (0.827 V), which must stay 10 % under the 0.96 V trip. Short runs put the two bounds within about 3 % of tail current of each other at fast: 1.15 needs about 1.72 mA, and 0.864 V in band 1 is reached near 1.73 mA.
We kept the fixed segment at 1.68 mA at fast, which keeps the amplitude margin and leaves the loop gain 0.02 short of the plan.

On the extracted core band 3 at code 0 did not start at tt or fast with this fixed segment. Band 3 now has a segment of its own (see the note on band 3 not starting at code 0 on the extracted core).
