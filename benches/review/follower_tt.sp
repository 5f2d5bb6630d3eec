* ------------------------------------------------------------------------------
* follower_tt.sp: follower VGS over temperature, tt
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.option seed=1
.include follower.inc
.end
