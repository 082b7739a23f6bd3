# Shared tracks shorted after the devices moved

When the twin and data inverters were moved into the middle of the controlled cell, LVS found 86 nets in the layout against 89 in the schematic: d, dt and the sampler's yn had each merged with a net on the same track. The track table had been checked against the spans of the previous placement only. The spans of every net were printed again for the new placement, every pair on one track was checked to stand at least 0.68 um apart between their outermost columns (two track ends of 0.19 um and 0.30 um of metal-3 spacing), and the table was written again with ten tracks. A track table belongs to one placement: moving a device means checking it again, and LVS is what catches a miss.
