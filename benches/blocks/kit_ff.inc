* kit_ff.inc           kit models at ff for block benches
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.option method=gear reltol=1e-4
