* kit_sf.inc           kit models at sf for block benches
.lib cornerMOSlv.lib mos_sf
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
