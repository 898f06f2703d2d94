# Phase generator flops lost their first clock edges

In the first run of the whole circuit, calibration took 76 clock cycles instead of about 38. The reset synchronizer in phase_gen released its first flop only on the third or fourth rising clock edge after reset, and the second flop later still. The flops are master-slave transmission-gate latches with local clock inverters, so both transmission gates of a latch conduct for one inverter delay around each edge. At that moment the slave's feedback inverter fought the master's NAND output through two p-channel devices, won, and flipped the master back. The block bench of phase_gen, with a different clock edge, had not shown it. The feedback transmission gates are now 1 um long, so the forward path always wins, and the first flop takes the first edge after reset release.
