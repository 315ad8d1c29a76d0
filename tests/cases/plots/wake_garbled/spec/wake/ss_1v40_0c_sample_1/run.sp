bobkey wake: one row from a long sleep
.param vdd=1.4
.param vddd=1.6
.end
