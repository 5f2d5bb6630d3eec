* ------------------------------------------------------------------------------
* ron.inc: switch on-resistance per um against passed level
* ------------------------------------------------------------------------------

* supplies and level
vdd vdd 0 1.2
vlev lev 0 0.35
vfix3 fix3 0 0.30
vfix4 fix4 0 0.40
vfix6 fix6 0 0.60
vfix7 fix7 0 0.70

* one finger per device, wf in um
.param wf = 4

* swept nmos, pmos and transmission gate, 1 mV across each
vdn dn lev 1m
xn dn vdd lev 0 sg13_lv_nmos w={wf*1u} l=0.13u ng=1
vdp dp lev 1m
xp dp 0 lev vdd sg13_lv_pmos w={wf*1u} l=0.13u ng=1
vdt dt lev 1m
xtn dt vdd lev 0 sg13_lv_nmos w={wf*1u} l=0.13u ng=1
xtp dt 0 lev vdd sg13_lv_pmos w={wf*1u} l=0.13u ng=1

* fixed levels for the finger-width sweep
vd3 d3 fix3 1m
xn3 d3 vdd fix3 0 sg13_lv_nmos w={wf*1u} l=0.13u ng=1
vd4 d4 fix4 1m
xn4 d4 vdd fix4 0 sg13_lv_nmos w={wf*1u} l=0.13u ng=1
vd6 d6 fix6 1m
xt6n d6 vdd fix6 0 sg13_lv_nmos w={wf*1u} l=0.13u ng=1
xt6p d6 0 fix6 vdd sg13_lv_pmos w={wf*1u} l=0.13u ng=1
vd7 d7 fix7 1m
xt7n d7 vdd fix7 0 sg13_lv_nmos w={wf*1u} l=0.13u ng=1
xt7p d7 0 fix7 vdd sg13_lv_pmos w={wf*1u} l=0.13u ng=1

.control
set num_threads=1
let id = corner_id
set corner = none
if id = 1
  set corner = tt
end
if id = 2
  set corner = ss
end
if id = 3
  set corner = ff
end

* ron x w against level, 4 um fingers
dc vlev 0.10 0.70 0.01
let rn = 4e-3/abs(i(vdn))
let rp = 4e-3/abs(i(vdp))
let rt = 4e-3/abs(i(vdt))
foreach k 0 10 20 30 40 50 60
  let mv = 100 + $k*10
  let atn = rn[$k]
  let atp = rp[$k]
  let att = rt[$k]
  echo "ron.{$corner}.n_ohm_um_{$&mv}mv  = $&atn"
  echo "ron.{$corner}.p_ohm_um_{$&mv}mv  = $&atp"
  echo "ron.{$corner}.tg_ohm_um_{$&mv}mv = $&att"
end

* worst level of the transmission gate, write and read ranges
meas dc tgw MAX rt from=0.0999 to=0.6001
meas dc tgwl MAX_AT rt from=0.0999 to=0.6001
meas dc tgr MAX rt from=0.1999 to=0.7001
meas dc tgrl MAX_AT rt from=0.1999 to=0.7001
echo "ron.{$corner}.tg_write_worst_ohm_um = $&tgw"
echo "ron.{$corner}.tg_write_worst_level_v = $&tgwl"
echo "ron.{$corner}.tg_read_worst_ohm_um = $&tgr"
echo "ron.{$corner}.tg_read_worst_level_v = $&tgrl"

* finger width, at the levels that size the switches
foreach w 0.3 0.5 1 2 3 4 5
  alterparam wf = $w
  reset
  op
  let wm = $w * 1e-3
  let t6 = wm/abs(i(vd6))
  let t7 = wm/abs(i(vd7))
  let n3 = wm/abs(i(vd3))
  let n4 = wm/abs(i(vd4))
  echo "ron.{$corner}.wf{$w}.tg_600mv_ohm_um = $&t6"
  echo "ron.{$corner}.wf{$w}.tg_700mv_ohm_um = $&t7"
  echo "ron.{$corner}.wf{$w}.n_300mv_ohm_um  = $&n3"
  echo "ron.{$corner}.wf{$w}.n_400mv_ohm_um  = $&n4"
end
.endc
