write: full-range step into a row of 16 sca_cell through write_amp and ret_buf
* ------------------------------------------------------------------------------
* write.sp: track settling and return-bus level of the write path
* ------------------------------------------------------------------------------
* llascasizer netlist renders this deck into build/VARIANT/benches/write.sp
* with the levels and bus wiring of specs/VARIANT.toml, and the rendered deck
* is the one that runs. signoff drops its model and cell lines and supplies its
* own, with the corner's parameters after the deck. They serve a run by hand at
* tt of the rendered deck, beside the kit's .spiceinit:
*   cd build/VARIANT/benches && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b write.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../sca_cell.spice
.include ../write_amp.spice
.include ../ret_buf.spice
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
* bus wiring
* ------------------------------------------------------------------------------
* Each bus runs from its amplifier's output, wb or ret, to the far cell as four
* equal sections, R/4 in series and C/4 to VSS at each tap, with the wiring of
* the specification file. The wiring leaves the bench when it instantiates the
* extracted sca_channel (step 9), whose buses are extracted with their RC.
.param write_pf   = 0.1
.param write_ohm  = 100
.param return_pf  = 0.1
.param return_ohm = 100

rwb1  wb   wb1  {write_ohm / 4}
rwb2  wb1  wb2  {write_ohm / 4}
rwb3  wb2  wb3  {write_ohm / 4}
rwb4  wb3  wb4  {write_ohm / 4}
cwb1  wb1  0    {write_pf * 1p / 4}
cwb2  wb2  0    {write_pf * 1p / 4}
cwb3  wb3  0    {write_pf * 1p / 4}
cwb4  wb4  0    {write_pf * 1p / 4}

rret1 ret  ret1 {return_ohm / 4}
rret2 ret1 ret2 {return_ohm / 4}
rret3 ret2 ret3 {return_ohm / 4}
rret4 ret3 ret4 {return_ohm / 4}
cret1 ret1 0    {return_pf * 1p / 4}
cret2 ret2 0    {return_pf * 1p / 4}
cret3 ret3 0    {return_pf * 1p / 4}
cret4 ret4 0    {return_pf * 1p / 4}

* ------------------------------------------------------------------------------
* row
* ------------------------------------------------------------------------------
* The read switches stay open, with both read buses at VCMR. The three cells
* that switch sit at the far tap with one idle cell, and the other idle cells
* four to a tap.
xcell0  wb4 ret4 cmr cmr p1_0 p1b_0 p2_0 0 vdd 0 vdd 0 sca_cell
xcell1  wb4 ret4 cmr cmr p1_1 p1b_1 p2_1 0 vdd 0 vdd 0 sca_cell
xcell2  wb4 ret4 cmr cmr p1_2 p1b_2 p2_2 0 vdd 0 vdd 0 sca_cell
xcell3  wb4 ret4 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell4  wb3 ret3 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell5  wb3 ret3 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell6  wb3 ret3 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell7  wb3 ret3 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell8  wb2 ret2 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell9  wb2 ret2 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell10 wb2 ret2 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell11 wb2 ret2 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell12 wb1 ret1 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell13 wb1 ret1 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell14 wb1 ret1 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell
xcell15 wb1 ret1 cmr cmr 0    vdd   0    0 vdd 0 vdd 0 sca_cell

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
save vin wb wb4 ret ret4 vrefw xcell1.sig xcell1.ref xcell2.sig xcell2.ref vddwp#branch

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
* VRET is taken at the far tap, where the tracking cells sit.
meas tran held_up_v   find cs1     at=$&up_end
meas tran held_down_v find cs2     at=$&down_end
meas tran ret_up_v    find v(ret4) at=$&up_end
meas tran ret_down_v  find v(ret4) at=$&down_end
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
