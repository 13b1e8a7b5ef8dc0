* si_memcell settle_050
.param vdd=1.62 fs=8meg lvl=0.5
.param tcyc={1/fs} tend={10*tcyc}
.tran 0.1n {tend}
.end
