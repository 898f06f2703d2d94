# The logic's reset needs an edge in Icarus

The first reset test counted 51 unknown outputs during reset. The testbench held rst_n at 0 from time zero, so the asynchronous reset, which is sensitive to the falling edge of rst_n, never fired, and the registers stayed unknown until the first slot clock. In silicon the reset acts on the level. The testbench now starts rst_n unknown and asserts it at 100 ps, as a power-up reset does, and all outputs are known in reset and after every release.
