* ------------------------------------------------------------------------------
* hold_ss85.sp: held sample and S2 leakage, ss at 85 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 85
.option seed=1
.include hold.inc
.end
