ron_ff: switch on-resistance per um at the ff corner
* ------------------------------------------------------------------------------
* ron_ff.sp: switch on-resistance per um, ff -20 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.temp -20
.param corner_id = 3
.csparam corner_id = corner_id
.include ron.inc
.end
