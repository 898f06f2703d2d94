* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /pdk/combined/continuous/models_fet.spice
.include /pdk/combined/corners/tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include "/pdk/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
