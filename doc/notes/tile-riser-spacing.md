# Metal-4 risers too close, and a device left of the tile

In the same DRC run, metal 4 spacing failed (m4.2 and met4.2) where the riser of vctrl, at the gate of slow_n8, stood 0.45 um from the riser of sa and sy at a pfet gate: nfet and pfet columns are 0.45 um apart, and a riser of 0.34 um needs 0.64 um. The vctrl riser moved to slow_n16 and the vctrlp riser to slow_p9, at least 0.9 um from every other riser; after later moves of the devices they stand at slow_n8 and slow_p1a, at the ends of the controlled cell. The first device of each row was also placed with its diffusion left of the strip's edge, because the row started from -1 um; it now starts from 0, which cleared the tap and well spacing errors at the tile's left edge.
