# d_cosim across reset and a second transient

The trim runs many short conversions in one ngspice session, so that the whole macro is parsed once and keeps one mismatch draw. Whether the Verilator model of aldvern_ctrl survives that was checked on the logic alone: spice/aldvern_logic.spice with the kit's sky130_fd_sc_hd cells at tt, ideal sources on CLK, RST_N, MODE (1), FIRED_S and the thermometer (seven ones in channel 0), in ngspice-45.

| Session | START event | VALID | CODE |
|---|---|---|---|
| first `tran 10p 40n` | 9.5 ns | 25.085 ns | 7 |
| `alterparam`, `reset`, `run` | 13.5 ns | 29.075 ns | 7 |
| `tran 10p 40n` again, no reset | 13.5 ns | 29.075 ns | |

Each run armed at the CLK edge at 5 ns (CLEAR_S_N rose at 5.12 ns) and read the right code, one period later in the second run as its event was. With RST_N held high the whole time, CLEAR_S_N rose at 17.1 ns in each of three runs in one session, four edges after the start as the model's initial state gives, so the model starts again from its initial state at every transient and carries nothing over. The same held with the session driven through `ngspice -p` from Tcl, as trim/trim.tcl drives it: the first conversion took 12.3 s with the loading of the kit's models, the second 0.85 s.

ngspice prints "Input queue size should be greater than number of input ports" once a transient for the 222-input d_cosim instance and enlarges the queue itself; the warning is harmless.
