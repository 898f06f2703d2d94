# Device bypass in ngspice, tried for CI time and rejected

## Trial

A clean-clone CI run took 2,094 s, over the 30 minutes of the CI budget, with the prbs points as its longest runs. A 1.5 us slice of the prbs deck at tt (extracted core, `rusage all`, 2026-12-23) spent 64 of its 91 s in device loads: 28,572 iterations over 5,466 time points, 990 of them rejected, 6,362 equations. `option bypass=1`, which lets ngspice reuse a device's last evaluation when its terminal voltages have hardly moved, cut the load time to 38 s at the same count of iterations. A larger step limit (1 or 2 ns instead of 0.5 ns) or Gear integration gave no saving (26,600 to 46,900 iterations); without the step limit ngspice takes the print step of 0.1 ns as its limit and needed 57,421 iterations.

## Failure

With bypass in the prbs, power and offset decks (a copy of the project, `signoff sim` at tt, ss_cold and ff_hot, and 2 mismatch samples of signoff/core.toml's offset bench, 2026-12-23), against the clean-clone CI figures without it:

| Figure | without bypass | with bypass |
|---|---|---|
| prbs bit errors, 2.56% index, tt | 0 | 3 |
| prbs least input above idle, 10% index, tt | 22.79 mV | 22.51 mV |
| prbs idle input of channel 3, tt | -0.753 mV | -0.532 mV |
| core offset, sample 1, residual of channel 3 | -3.35 mV | -1.00 mV |
| core offset, sample 2, residual of channel 1 | 2.07 mV | 3.64 mV |
| power at tt | 179.6 uW | 180.3 uW |

The bit errors at 10% index stayed at 0 at every corner, with 13.6 and 23.7 mV least input at ss_cold and ff_hot. The prbs points took about 13 minutes each.

## Cause

Bypass skips a device when its voltages move less than reltol of their value plus vntol, about 1 mV on a 0.9 V node, which is the size of the inputs that the comparators decide. The floating plates and the latch's integrating nodes carry exactly such changes, so the trip points and the decisions near the threshold moved.

## Fix

No bypass: the decks keep KLU and the default tolerance. The stretch point at 2.56% index decodes without errors without bypass, but its result changed with a solver setting that lets voltages err by about 1 mV, so its margin is of that size. CI instead schedules the runs (.ci/run): the demodulator's configuration starts all four prbs points at once, and the core's runs at a lower priority with its offset samples five at a time, in the cores that the prbs points leave.
