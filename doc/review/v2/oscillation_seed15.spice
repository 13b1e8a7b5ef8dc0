* continuous sampling at +-J/2, tt_mm seed 15, variant base
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include NETLIST
.temp 27
.option seed=15
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
VDD vdd 0 1.8
IBN vdd ibn 5u
IBP ibp 0 5u
VPHI phi 0 1.8
VPHIB phib 0 0
VRST rst 0 0
IINP 0 inp pwl(0 0 100n 0 100.3n 10u)
IINN 0 inn pwl(0 0 100n 0 100.3n -10u)
X1 vdd 0 inp inn phi phib ibn ibp rst si_memcell
.save v(inp) v(inn) v(x1.gatep) v(x1.gaten) v(x1.drainp) v(x1.drainn) v(x1.regp) v(x1.regn)
.control
tran 0.05n 800n
meas tran gp_pp pp v(x1.gatep) from=700n to=800n
meas tran gn_pp pp v(x1.gaten) from=700n to=800n
meas tran dp_pp pp v(x1.drainp) from=700n to=800n
meas tran dn_pp pp v(x1.drainn) from=700n to=800n
meas tran rp_pp pp v(x1.regp) from=700n to=800n
meas tran g0_pp pp v(x1.gatep) from=50n to=100n
print gp_pp gn_pp dp_pp dn_pp rp_pp g0_pp
.endc
.end
