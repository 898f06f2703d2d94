# vlnggen names its library only after a .v source

`ngspice vlnggen` derives the shared library's name from the first source ending in .v. With SystemVerilog sources it found none and wrote a hidden file named `.so`, which the first build did not find. The Makefile now moves that file to build/cosim/demod_cosim.so and fails when it is missing.
