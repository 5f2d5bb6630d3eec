* follower.sp: loop gain of a two-pole follower, broken loop and open loop

* ------------------------------------------------------------------------------
* two-pole amplifier
* ------------------------------------------------------------------------------
.param a0  = 1000
.param fp1 = 100k
.param fp2 = 150meg
.param gm1 = 1m
.param gm2 = 1m
.param r2  = 1k
.param r1  = {a0 / (gm1 * gm2 * r2)}
* ngspice's .param has no pi
.param twopi = 6.28318530717959

.subckt amp inp inn out
g1 0 mid inp inn {gm1}
r1 mid 0 {r1}
c1 mid 0 {1 / (twopi * r1 * fp1)}
g2 0 out mid 0 {gm2}
r2 out 0 {r2}
c2 out 0 {1 / (twopi * r2 * fp2)}
.ends

* ------------------------------------------------------------------------------
* follower with the L-C break
* ------------------------------------------------------------------------------
vcm inp 0 dc 0.6
xloop inp inn out amp
lbreak out inn 1g
cbreak inn inject 1
vtest inject 0 dc 0 ac 1

* ------------------------------------------------------------------------------
* open-loop copy
* ------------------------------------------------------------------------------
vopen openp 0 dc 0.6 ac 1
vref openn 0 dc 0.6
xopen openp openn openout amp

.control
set num_threads=1
ac dec 20 10k 10g
let t = -v(out) / v(inn)
let a = v(openout) / (v(openp) - v(openn))
wrdata loop.txt t
wrdata open.txt a
.endc
.end
