ron_tt: switch on-resistance per um at the tt corner
* ------------------------------------------------------------------------------
* ron_tt.sp: switch on-resistance per um, tt 27 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.temp 27
.param corner_id = 1
.csparam corner_id = corner_id
.include ron.inc
.end
