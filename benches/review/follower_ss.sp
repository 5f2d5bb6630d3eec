* ------------------------------------------------------------------------------
* follower_ss.sp: follower VGS over temperature, ss
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.option seed=1
.include follower.inc
.end
