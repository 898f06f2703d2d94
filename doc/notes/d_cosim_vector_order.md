# d_cosim vectors are listed most significant bit first

The first co-simulation of demod_logic held every output at zero, data included, although data must be 1 until cal_done. The instance listed the wrapper's vector nodes from bit 0 upwards, but d_cosim maps the first node of a vector to its most significant bit, so the reset went to a threshold pin and data was read from trim_neg3[4]. The instances in benches/logic_cosim.spice, the d_cosim view of demod_logic, list both vectors from the top bit down. A short deck with constant decisions (1, 0, 1) then gave trim codes 31, 0 and 31 and cal_done 35.9 clock cycles after reset, as the logic intends.
