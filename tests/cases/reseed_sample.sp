* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /pdk/models/cornerMOShv.lib mos_ss_mismatch
.lib /pdk/models/cornerRES.lib res_wcs_mismatch
.option seed=17 method=gear reltol=1e-4
.temp -40
.param vdd=3.0
.include cells.spice
.param x = 0 cp = 10p ramp = 0
.control
tran 20n 60u 0 200n
.endc
.end
