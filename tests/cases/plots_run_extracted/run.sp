* run at ss, 1.71 V, -20 C
.temp -20
.param vdd=1.71
.include cells.spice
.end
