* kit_ss.inc           kit models at ss for block benches
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.option method=gear reltol=1e-4
