* env_det as a source: its output level, gain from the carrier, output resistance and full-wave ripple
bvenv venv_s 0 v = {venv_mean} + {gain}*{dstep}*v(level) - {ripple}/2*cos(4*pi*{fc}*time - {ripple_phase})
rvenv venv_s venv {venv_rout}
