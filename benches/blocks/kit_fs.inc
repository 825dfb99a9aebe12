* kit_fs.inc           kit models at fs for block benches
.lib cornerMOSlv.lib mos_fs
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
