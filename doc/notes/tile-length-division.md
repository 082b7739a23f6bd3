# Long devices drawn on top of their neighbours

After the devices were spaced by what each side of a device needs, DRC found 357 diffusion spacing errors in the pfet row (diff/tap.3) and LVS was short of eight pfets. The reach of a supply side was written as `$l / 2 + 0.29`, and the lengths of the 1 um starving devices are written as the integer 1, so Tcl divided 1 by 2 as integers and gave 0: each long device was placed as if it were 0.5 um narrower and overlapped the next. The length is now divided by 2.0, as the device drawing already did.
