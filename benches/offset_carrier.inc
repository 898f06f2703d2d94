* carrier, antiphase half-wave rectified, 1 kohm sources, into env_det
* both start at the full-wave mean, so the operating point has a settled envelope
ibias vdd_hv ibias 2u
bp srcp 0 v = time > 0 ? ({amp} + {dstep}*v(level)) * max(0, sin(2*pi*{fc}*time)) : {amp}/pi
bn srcn 0 v = time > 0 ? ({amp} + {dstep}*v(level)) * max(0, -sin(2*pi*{fc}*time)) : {amp}/pi
rp srcp vinp 1k
rn srcn vinn 1k
xenv vinp vinn ibias venv vdd_hv vss env_det
