write: full-range step into a row of 16 sca_cell through write_amp and ret_buf
* ------------------------------------------------------------------------------
* write.sp: track settling and return-bus level of the write path
* ------------------------------------------------------------------------------
* signoff drops the model and cell lines below and supplies its own, with the
* corner's parameters after the deck. They serve a run by hand at tt on cs1p0,
* from the project's root:
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
*   ngspice -b benches/write/write.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/cs1p0/sca_cell.spice
.include ../../build/cs1p0/write_amp.spice
.include ../../build/cs1p0/ret_buf.spice
.param vdd       = 1.2
.param range_v   = 0.5
.param period_ns = 25
.param track_ns  = 23

* ------------------------------------------------------------------------------
* levels and timing
* ------------------------------------------------------------------------------
.param level_low  = 0.10
.param level_high = {level_low + range_v}
.param vrefw_v    = 0.30
.param vcmr_v     = 0.40
.param ibias      = 10u
.param edge       = 100p
.param s1_delay   = 1n
.param period     = {period_ns * 1n}
.param blank      = {(period_ns - track_ns) * 1n}

* Sampling edges: the previous cell at "first", cell 1 at the end of the up
* track and cell 2 at the end of the down track. The up reference moves
* up_end out of the run, so no source has an edge after the up step.
.param first    = 5n
.param up_start = {first + blank}
.param up_end   = {first + period}
.param down_end = {first + 2 * period}
.param settled  = 1u

.csparam up_start = up_start
.csparam up_end   = up_end
.csparam down_end = down_end
.csparam blank    = blank
.csparam settled  = settled
.csparam vrefw_v  = vrefw_v

* ------------------------------------------------------------------------------
* supplies, references and input
* ------------------------------------------------------------------------------
* write_amp, ret_buf and their bias currents draw from vddwp alone, which
* carries the write path's current.
vdd   vdd   0 {vdd}
vddwp vddwp 0 {vdd}
vrefw vrefw 0 {vrefw_v}
vcmr  cmr   0 {vcmr_v}
ibw   vddwp ib_write  {ibias}
ibr   vddwp ib_return {ibias}

vin vin 0 pwl(
+ 0                 {level_low}
+ {first}           {level_low}
+ {first + edge}    {level_high}
+ {up_end}          {level_high}
+ {up_end + edge}   {level_low})

* ------------------------------------------------------------------------------
* write path
* ------------------------------------------------------------------------------
* INN of ret_buf is tied to its replica's output REP, as in the channel.
xwrite  vin   wb  wb      ib_write  vddwp 0 write_amp
xreturn vrefw rep rep ret ib_return vddwp 0 ret_buf

* ------------------------------------------------------------------------------
* column gates
* ------------------------------------------------------------------------------
* Cell 0 tracks the low level from the start and samples at "first", cell 1
* tracks the high level and samples at up_end, cell 2 tracks the low level.
vp2_0  p2_0  0 pwl(0 {vdd} {first} {vdd} {first + edge} 0)
vp1_0  p1_0  0 pwl(0 {vdd} {first + s1_delay} {vdd} {first + s1_delay + edge} 0)
vp1b_0 p1b_0 0 pwl(0 0 {first + s1_delay} 0 {first + s1_delay + edge} {vdd})

vp2_1  p2_1  0 pwl(0 0 {first + blank} 0 {first + blank + edge} {vdd}
+                  {up_end} {vdd} {up_end + edge} 0)
vp1_1  p1_1  0 pwl(0 0 {first + blank} 0 {first + blank + edge} {vdd}
+                  {up_end + s1_delay} {vdd} {up_end + s1_delay + edge} 0)
vp1b_1 p1b_1 0 pwl(0 {vdd} {first + blank} {vdd} {first + blank + edge} 0
+                  {up_end + s1_delay} 0 {up_end + s1_delay + edge} {vdd})

vp2_2  p2_2  0 pwl(0 0 {up_end + blank} 0 {up_end + blank + edge} {vdd})
vp1_2  p1_2  0 pwl(0 0 {up_end + blank} 0 {up_end + blank + edge} {vdd})
vp1b_2 p1b_2 0 pwl(0 {vdd} {up_end + blank} {vdd} {up_end + blank + edge} 0)

* ------------------------------------------------------------------------------
* row
* ------------------------------------------------------------------------------
* The read switches stay open, with both read buses at VCMR.
xcell0  wb ret cmr cmr p1_0 p1b_0 p2_0 0 vdd 0 vdd 0 sca_cell
xcell1  wb ret cmr cmr p1_1 p1b_1 p2_1 0 vdd 0 vdd 0 sca_cell
xcell2  wb ret cmr cmr p1_2 p1b_2 p2_2 0 vdd 0 vdd 0 sca_cell
xcell3  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell4  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell5  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell6  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell7  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell8  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell9  wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell10 wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell11 wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell12 wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell13 wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell14 wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell15 wb ret cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell

* ------------------------------------------------------------------------------
* held samples
* ------------------------------------------------------------------------------
* Cell 1 holds the low level and cell 2 the high level from an earlier pass.
* The idle cells hold either end too, since their plates float and would
* otherwise start at the levels that leakage sets.
.ic v(xcell1.sig)={level_low}   v(xcell1.ref)={vrefw_v}
.ic v(xcell2.sig)={level_high}  v(xcell2.ref)={vrefw_v}
.ic v(xcell3.sig)={level_low}   v(xcell3.ref)={vrefw_v}
.ic v(xcell4.sig)={level_high}  v(xcell4.ref)={vrefw_v}
.ic v(xcell5.sig)={level_low}   v(xcell5.ref)={vrefw_v}
.ic v(xcell6.sig)={level_high}  v(xcell6.ref)={vrefw_v}
.ic v(xcell7.sig)={level_low}   v(xcell7.ref)={vrefw_v}
.ic v(xcell8.sig)={level_high}  v(xcell8.ref)={vrefw_v}
.ic v(xcell9.sig)={level_low}   v(xcell9.ref)={vrefw_v}
.ic v(xcell10.sig)={level_high} v(xcell10.ref)={vrefw_v}
.ic v(xcell11.sig)={level_low}  v(xcell11.ref)={vrefw_v}
.ic v(xcell12.sig)={level_high} v(xcell12.ref)={vrefw_v}
.ic v(xcell13.sig)={level_low}  v(xcell13.ref)={vrefw_v}
.ic v(xcell14.sig)={level_high} v(xcell14.ref)={vrefw_v}
.ic v(xcell15.sig)={level_low}  v(xcell15.ref)={vrefw_v}

.control
set num_threads=1
set noinit
save vin wb ret vrefw xcell1.sig xcell1.ref xcell2.sig xcell2.ref vddwp#branch

* A vector belongs to the plot that was current when it was made, and reset
* and tran change that plot, so the stop times are kept as variables.
let down_at = up_end + blank + settled
let up_at   = up_start + settled
set clocked_stop = $&down_end
set down_stop    = $&down_at
set up_stop      = $&up_at

* ------------------------------------------------------------------------------
* clocked run
* ------------------------------------------------------------------------------
tran 1n $clocked_stop 0 0.2n
set clocked = $curplot
let cs1 = v(xcell1.sig) - v(xcell1.ref)
let cs2 = v(xcell2.sig) - v(xcell2.ref)
meas tran held_up_v   find cs1    at=$&up_end
meas tran held_down_v find cs2    at=$&down_end
meas tran ret_up_v    find v(ret) at=$&up_end
meas tran ret_down_v  find v(ret) at=$&down_end
meas tran supply_a    avg  i(vddwp) from=0 to=$&down_end

* ------------------------------------------------------------------------------
* quiet references
* ------------------------------------------------------------------------------
* Cell 2 of the clocked stimulus tracks on, since no source has an edge after
* its step. The up reference needs up_end moved out of the run. With a TMAX
* of 10 ns the up reference at ss lay 24 uV from a run at 2 ns, so the
* references run at 2 ns.
reset
tran 10n $down_stop 0 2n
set down_quiet = $curplot
let cs2 = v(xcell2.sig) - v(xcell2.ref)
meas tran reference_down_v find cs2 at=$down_stop

alterparam up_end = 1
reset
tran 10n $up_stop 0 2n
set up_quiet = $curplot
let cs1 = v(xcell1.sig) - v(xcell1.ref)
meas tran reference_up_v find cs1 at=$up_stop

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
let settle_up   = 1e3 * abs({$clocked}.held_up_v - {$up_quiet}.reference_up_v)
let settle_down = 1e3 * abs({$clocked}.held_down_v - {$down_quiet}.reference_down_v)
let vret_up     = 1e3 * abs({$clocked}.ret_up_v - {$clocked}.vrefw_v)
let vret_down   = 1e3 * abs({$clocked}.ret_down_v - {$clocked}.vrefw_v)
let supply      = -1e6 * {$clocked}.supply_a
echo "settle_error_mv = $&settle_up"
echo "settle_error_mv = $&settle_down"
echo "settle_up_mv = $&settle_up"
echo "settle_down_mv = $&settle_down"
echo "vret_mv = $&vret_up"
echo "vret_mv = $&vret_down"
echo "vret_up_mv = $&vret_up"
echo "vret_down_mv = $&vret_down"
echo "supply_ua = $&supply"

* run time, read from the log by run_time.awk
rusage everything
.endc
.end
