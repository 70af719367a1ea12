* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.option method=gear reltol=1e-4
.temp -40
.param vdd=3.0
.include cells.spice
.param x = 0.9 cp = 5p ramp = 0
.control
tran 20n 140u 0 200n
.endc
.end
