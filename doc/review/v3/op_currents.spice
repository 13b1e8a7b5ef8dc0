branch currents CORNER

* Load models and cell
.lib LIBRARY
.option seed=SEED
.include si_memcell.spice
.temp TEMP
.param vsup=VSUP

* Bias the cell while it samples at zero input
vdd vdd 0 {vsup}
vphi phi 0 {vsup}
vphib phib 0 0
vrst rst 0 0
ibn vdd ibn 5u
ibp ibp 0 5u
xcell vdd 0 inp inn phi phib ibn ibp rst si_memcell

.control
op
set pf = msky130_fd_pr__pfet_01v8
set nf = msky130_fd_pr__nfet_01v8

* Print the branch currents in uA
let i_memory_ua = @m.xcell.xmemp.{$pf}[id] * 1e6
let i_source_ua = @m.xcell.xsrcp.{$pf}[id] * 1e6
let i_sink_ua = @m.xcell.xsnkp.{$nf}[id] * 1e6
let i_trim_ua = @m.xcell.xtrmp.{$nf}[id] * 1e6
let i_cmref_ua = @m.xcell.xcmr.{$nf}[id] * 1e6
let i_cmdiode_ua = @m.xcell.xcmd.{$pf}[id] * 1e6
let i_cmload_ua = @m.xcell.xcmn.{$nf}[id] * 1e6
let i_vdd_ua = -i(vdd) * 1e6
echo i_memory_ua = $&i_memory_ua
echo i_source_ua = $&i_source_ua
echo i_sink_ua = $&i_sink_ua
echo i_trim_ua = $&i_trim_ua
echo i_cmref_ua = $&i_cmref_ua
echo i_cmdiode_ua = $&i_cmdiode_ua
echo i_cmload_ua = $&i_cmload_ua
echo i_vdd_ua = $&i_vdd_ua
.endc
.end
