# Power by block on the extracted tile

The power row reads 1.97 mW at tt against 1.5 mW. A copy of the power deck with a 0 V source in the supply of each block of aldvern_core split the analog supply current; it was run once at a 2.5 ns interval with trtol 1 and once at 30 ns with xtrtol 7 (xspice-trtol.md), each with three idle periods ahead of START (scratch runs of the circuits of commit 7b54df5, words 73, the extracted tile).

| Block | Idle current | Armed current, between the two flights | Charge of one 2.5 ns conversion above idle |
|---|---|---|---|
| trim DAC | 114 uA | 114 uA | none |
| clock block | 245 uA | 259 uA | none |
| START interpolator | 53 uA | 75 uA | 53.7 pC |
| STOP interpolator | 53 uA | 56 uA | 57.9 pC |
| all | 466 uA | 505 uA | 112 pC |

The idle macro draws 0.84 mW, of which the clock block (receiver, four clock drivers and the CLKD chain at 250 MHz) is more than half, and the trim DAC 0.21 mW, nearly all of it in the three VCTRLP mirrors; the string takes 4.9 uA a channel. One conversion's lines take about 200 pJ, 1.0 mW at 5 Mconversions/s, about 56 pC an interpolator, or some 0.25 pC for each of its 228 line cells, which rise and clear again: the drawn wires, the sampler inputs and the diffusion of the wide starving devices. Between START and STOP the START interpolator draws 22 uA more than idle and the clock block 14 uA more.

The row's figure also moves with the interval: the same deck reads 1.855 mW at 2.5 ns, 1.833 mW at 30 ns and 1.973 mW at 110 ns (xtrtol 7 for all three). The row keeps 110 ns, the longest of the macro_error intervals. Meeting 1.5 mW needs about 0.47 mW less, more than the whole DAC and selector idle share; the lines' energy and the clock block are where it must come from, and no change was tried in this round.
