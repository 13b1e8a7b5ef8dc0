* continuous-sampling step, corner ff, variant cdrain30
.lib CORNERS ff_ll
.include NETLIST_CD30
.temp -40
VDD vdd 0 1.98
IBN vdd ibn 5u
IBP ibp 0 5u
VPHI phi 0 1.98
VPHIB phib 0 0
VRST rst 0 0
IINP 0 inp pwl(0 0 10n 0 10.3n 10u)
IINN 0 inn pwl(0 0 10n 0 10.3n -10u)
X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell
.save v(x1.gatep) v(x1.gaten) v(inp) v(x1.drainp)
.control
tran 0.05n 1000n
let dg = v(x1.gatep)-v(x1.gaten)
meas tran dgf avg dg from=900n to=1000n
let e = abs(dg-dgf)/dgf*100
meas tran e50 max e from=60n to=70n
meas tran e100 max e from=110n to=120n
meas tran elate max e from=900n to=1000n
meas tran dpp pp v(x1.drainp) from=900n to=1000n
print dgf e50 e100 elate dpp
.endc
.end
