# jiaskdiff

jiaskdiff is a self-calibrating ASK demodulator for the 13.56 MHz interface of a batteryless NFC sensor tag in SKY130. It recovers 6.78 Mb/s data at a 10% modulation index from two antiphase half-wave-rectified carrier inputs. An envelope detector feeds three switched-capacitor differentiators, each followed by a trimmed dynamic latch comparator, and a small SystemVerilog logic calibrates the trims at power-up and merges the decisions into the data stream.

This tree is under construction. The leaf schematics, the logic and its d_cosim wrapper, the bit-error counter and the sign-off configuration are present. The whole circuit is not assembled yet, so every row of the specification stands in signoff/pending.

## Setup and commands

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with Verilator, xschem and `signoff`, the sign-off command installed on the build machines. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that every failure is on the pending list.

```
make all && make test                       # build netlists and the logic model, run the tests
signoff run signoff/jiaskdiff.toml          # every bench at every corner
```
