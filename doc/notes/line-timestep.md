# Loose time step shortens a line

A 36-stage controlled line simulated with `tran 1n 625n` (maximum step 1 ns) came out 6450.6 ps long, against 6589.8 ps with the maximum step held to 20 ps, so the loose run was 2.1% short. Two identical lines launched at the same instant shared the error, but a line launched 2 ns later did not, and the kickback bench read a 69 ps line error that was mostly numerical. Every transient that times a line must limit the maximum step (the fourth argument of `tran`) to about 20 ps or less while edges are in flight.
