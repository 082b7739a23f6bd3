# LVS refused the tile's estimated wire loads

The first LVS run of the drawn tile failed before any matching: "the schematic holds ideal elements, which can't be drawn: cwire_sy0, cwire_syb0, ...". spice/tile.spice carried twelve 1.5 fF capacitors, one on each line output, as an estimate of the wire to the next tile. The layout has no such devices; its wires are extracted instead. The capacitors were removed from spice/tile.spice. Every bench that still simulates the tile's schematic now sees its lines without wire loads until the tile's layout key is given in signoff/aldvern.toml.
