# d_cosim lost the output bits above 30

In the first whole-circuit runs the comparators' trim inputs carried values that the logic cannot make, with positive and negative trims both set. The Verilator shim that vlnggen builds places output bits up to 30 correctly, but a 51-bit output vector came out with bit 31 stuck and the bits above it lost or moved; a 65-bit vector did not build. A second Verilator library for the upper bits crashed ngspice or gave wrong values, because two Verilator instances share the shim's state.

The Verilator wrapper now carries the 31 outputs that act in the circuit: data and the six sign-magnitude trim buses. A second copy of the logic, compiled by Icarus Verilog and loaded through d_cosim's Icarus interface, gives cal_done, hold, half and the three trim codes. Both copies see the same inputs from reset on, through an input bridge with one switching level, so that neither ever reads an unknown input. The Icarus copy also gives data, and the prbs figures fail when its data toggles differ from the Verilator copy's by more than 2 ns. A digital deck with fixed decisions gave the same trims, codes and calibration end from both copies, with negative trims of 16 on every channel while the logic waits, as it must.
