# Reading ngspice through a pipe

trim/trim.tcl drives `ngspice -p` from Tcl and ends each group of commands with `echo @@done`, reading until that marker. The first version matched any line holding the marker, and returned after the first conversion before its second had run: in pipe mode ngspice repeats every command after its prompt (`ngspice 13 -> echo @@done`), and that line matched first. The marker is now matched only as a whole line.
