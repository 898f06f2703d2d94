# Envelope bench lost its probes on the extracted core

Once signoff/jiaskdiff.toml listed jiaskdiff_core with its layout, the first clean-clone CI run of 2026-12-23 gave no value for follower_low and follower_high at any corner: ngspice stopped at `no such vector as v(xforce.xdiff1.x)`. The extracted core is one flat subcircuit, so the plate net x inside sc_diff instance xdiff1 is named xdiff1_x there, while nets that were already at the core's own level (vdiff1, vdum1) keep their names. The envelope bench now saves and measures xforce.xdiff1_x to xforce.xdiff4_x, and the second CI run of that day gave every envelope figure at every corner.
