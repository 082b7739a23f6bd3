# LVS refused the tile's estimated wire loads

The first LVS run of the drawn tile failed before any matching: "the schematic holds ideal elements, which can't be drawn: cwire_sy0, cwire_syb0, ...". spice/tile.spice carried twelve 1.5 fF capacitors, one on each line output, as an estimate of the wire to the next tile. The layout has no such devices; its wires are extracted instead. The capacitors were removed from spice/tile.spice. Every bench that still simulates the tile's schematic now sees its lines without wire loads until the tile's layout key is given in signoff/aldvern.toml.

The loads mattered. The arrival bench at tt on the schematic (`signoff sim signoff/aldvern.toml arrival --corner tt --schematic`, words 77 77 77) reads period_lsb 107.53 LSB, lsb_ps 37.20 ps and inl_lsb 0.130 LSB without them, against 96.17 LSB, 41.59 ps and 0.068 LSB with them (the same command on commit 3c8d6d7).

The estimate now sits outside the drawn cell: spice/tile.spice defines `stage`, the tile with the twelve 1.5 fF capacitors, and every chain of the schematic benches is built of stages, so the tile that LVS compares holds no ideal element and the schematic figures are those of the cells with the estimate (arrival at tt on words 62: the same period_lsb, 100.07 LSB, as before the tile was drawn).
