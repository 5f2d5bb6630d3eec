* ------------------------------------------------------------------------------
* follower_ff.sp: follower VGS over temperature, ff
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ff
.option seed=1
.include follower.inc
.end
