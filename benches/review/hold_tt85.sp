* ------------------------------------------------------------------------------
* hold_tt85.sp: held sample and S2 leakage, tt at 85 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 85
.option seed=1
.include hold.inc
.end
