# Switch edges moved with the time step

The first phase_gen bench read the S_a to S_b interval of the late channels 0.4 ns apart from each other, although both channels use the same two late clocks. The interval also changed sign between corners. Printing the delay of late_clock after clk over six clock cycles showed it alternating between 4.05 and 4.22 ns at tt, while the RC node of the tap crossed mid-rail at the same 3.66 ns in every cycle.

The cause was ngspice's time step, not the circuit. At the default trtol of 7 and a 0.5 ns maximum step, the truncation error control lets a fast logic edge fall between two widely spaced time points, and the even and odd clock cycles, which carry different switching activity, got different steps. With trtol=1, with reltol=1e-4, or with a 0.05 ns maximum step, every cycle gave the same delay within 5 ps (4.21 ns to late_clock, 4.81 ns to late_match_clock).

The phase_gen bench therefore runs with trtol=1. A deck that reads a differentiated input to a fraction of a millivolt depends on the same edges, because the 27.12 MHz ripple on venv moves by about 3 mV for every ns that a sampling edge moves, so its tolerances must keep the edges at that accuracy too.
