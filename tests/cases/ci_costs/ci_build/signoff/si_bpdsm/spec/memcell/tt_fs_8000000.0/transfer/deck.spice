* si_memcell transfer
.param vdd=1.8 fs=8000000.0
.param tsamp=120n tcyc={1/fs}
.tran 0.1n {4*tcyc}
.end
