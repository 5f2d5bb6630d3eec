cell_tt: sized storage cells of both variants at the tt corner
* ------------------------------------------------------------------------------
* cell_tt.sp: sized storage cells, tt 27 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param corner_id = 1
.csparam corner_id = corner_id
.include cell.inc
.end
