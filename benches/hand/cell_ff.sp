cell_ff: sized storage cells of both variants at the ff corner
* ------------------------------------------------------------------------------
* cell_ff.sp: sized storage cells, ff -20 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -20
.param corner_id = 3
.csparam corner_id = corner_id
.include cell.inc
.end
