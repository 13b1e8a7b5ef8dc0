* si_memcell settle_100
.param vdd=1.8 fs=8000000.0 lvl=1.0
.param half={0.5/fs} tend={20 * half}
.tran 0.1n { tend }
.end
