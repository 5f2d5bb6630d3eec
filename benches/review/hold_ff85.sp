* ------------------------------------------------------------------------------
* hold_ff85.sp: held sample and S2 leakage, ff at 85 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp 85
.option seed=1
.include hold.inc
.end
