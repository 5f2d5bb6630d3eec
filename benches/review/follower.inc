* ------------------------------------------------------------------------------
* follower.inc: VGS of an NMOS follower at VRET = 0.30 V
* ------------------------------------------------------------------------------
.param vdd_v   = 1.2
.param vret_v  = 0.30

* ---------------------------------------------------------------- follower
* The source is held at VRET and the gate swept, so VREFW is read off where
* the drain current equals the bias.
Vdd    VDD 0 {vdd_v}
Vretw  VREFW 0 0.8
Vout   OUT 0 {vret_v}
Xinput VDD VREFW OUT 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1

.control
set num_threads=1
set noaskquit

* VGS at 200 uA over temperature
foreach celsius -20 27 85
  set temp = $celsius
  dc Vretw 0.4 1.2 1m
  let drain = -i(Vdd)
  meas dc vrefw when drain=200u
  let vgs_mv = 1000 * (vrefw - 0.30)
  echo "follower.vgs_mv[$celsius] = $&vgs_mv"
  destroy all
end
.endc
