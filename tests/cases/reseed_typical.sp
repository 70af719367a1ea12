* run at tt, 3.3 V, 27 C, res typ, cap typ, hbt typ
.lib /pdk/models/cornerMOShv.lib mos_tt_mismatch
.lib /pdk/models/cornerRES.lib res_typ_mismatch
.option seed=2 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.include cells.spice
.end
