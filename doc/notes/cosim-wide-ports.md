# d_cosim cannot take a port wider than 32 bits

ngspice's Verilator shim sets and reads each port bit with `1 << bit` on an int, and vlnggen cannot parse Verilator's VL_INW declaration of a port over 64 bits, so a single 222-bit input vector did not build and a 33 to 64-bit one would set the wrong bits. rtl/aldvern_ctrl_cosim.sv therefore takes its inputs as seven words of 17 to 32 bits. Verilator lists ports of one storage class in their declared order (8-bit ports come first), so all seven words are kept in the 32-bit class, and the cosim make rule checks the order in the generated inputs.h. The d_cosim instance still has one input node list and one output node list, with the first node as the most significant bit of the first word.
