# Comparator too slow at ss_cold after the input pair grew

To lower the raw offset, the comparator's input pair was first grown from 2/0.5 to 4/1. In a 16-sample mismatch run of the comparator alone, driven from ideal sources at tt, its offset sigma fell from 6.6 to 3.7 mV. The prbs bench then gave 15 bit errors at ss_cold, and 12 at ff_hot, where channel 2 never fired in reception. The ff_hot failure was not analysed; it was gone in the runs after the change below, so its cause is not established.

In the whole circuit the comparator inputs float on Cs. When the strobe pulls the tail from vdd to ground, the input pair's gate capacitance kicks both inputs down, from about 0.87 V to 0.55 V with the 4/1 pair at ss_cold, where the lvt threshold is close to that level. The integrating nodes then fell by only 0.5 V in 10 ns, and the comparator did not resolve until S_c closed 11 ns after the strobe and pulled the inputs back towards vref. Every decision, in calibration and in reception, was therefore taken with S_c closed. A run of phase_gen, env_det and the core at ss_cold (trims at zero, channel 1 probed) gave these resolution times after the strobe:

| Input pair | Tail in reset | Resolved after the strobe | Inputs 2 ns after the strobe |
|---|---|---|---|
| 2/0.5 | vdd | 6.5 ns | 0.64 V |
| 4/1 | vdd | 11.3 ns (at S_c closing) | 0.57 V |
| 4/0.5 | vdd | 11.3 ns (at S_c closing) | 0.57 V |
| 2/0.5 | vdd less a threshold | 4.1 ns | 0.66 V |
| 3/0.5 | vdd less a threshold | 5.3 ns | 0.63 V |
| 4/1 | vdd less a threshold | 11.4 ns (at S_c closing) | 0.57 V |

The tail is now precharged through an nfet from vdd, gated by rst, so it sits a threshold below vdd (about 0.89 V at ss_cold) and the inputs still cannot drift in reset. Most of the kick comes from the integrating nodes through the input pair's gate-drain capacitance, which grows with the gate area, so the input pair is 3/0.5 (1.5 um2). The same 16-sample run of the comparator alone gave 5.5 mV sigma for it, against 6.6 mV for 2/0.5. The comparator must resolve well before S_c closes at every corner.
