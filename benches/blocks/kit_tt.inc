* kit_tt.inc           kit models at tt for block benches
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
