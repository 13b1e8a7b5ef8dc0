* memcell_noise
.param fs=8000000.0
.noise v(xa.gatep,xa.gaten) IIN dec 20 1k 100G 1
.end
