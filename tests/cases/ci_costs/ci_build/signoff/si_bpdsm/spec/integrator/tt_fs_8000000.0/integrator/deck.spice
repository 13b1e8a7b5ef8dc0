* si_memcell integrator
.param vdd=1.8 fs=8000000.0
.param step_cycle=50 tcyc={1/fs}
.tran 0.1n {(step_cycle+1)*tcyc}
.end
