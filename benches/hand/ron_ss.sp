ron_ss: switch on-resistance per um at the ss corner
* ------------------------------------------------------------------------------
* ron_ss.sp: switch on-resistance per um, ss 85 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.temp 85
.param corner_id = 2
.csparam corner_id = corner_id
.include ron.inc
.end
