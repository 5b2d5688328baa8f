* ss
.lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /kit/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /kit/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /kit/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /kit/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /kit/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4 method=gear
.temp -40
.param vdd=1.08
.param tck_ns=10.0
.param nbl_code=2
