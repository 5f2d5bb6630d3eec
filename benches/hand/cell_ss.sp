cell_ss: sized storage cells of both variants at the ss corner
* ------------------------------------------------------------------------------
* cell_ss.sp: sized storage cells, ss 85 C
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 85
.param corner_id = 2
.csparam corner_id = corner_id
.include cell.inc
.end
