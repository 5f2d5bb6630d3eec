row: transient of 16 extracted sca_cell on shared buses, tt 27 C
* ------------------------------------------------------------------------------
* row.sp: simulation rate of an extracted cell row
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include sca_cell.spice

* ------------------------------------------------------------------------------
* levels and timing
* ------------------------------------------------------------------------------
.param vdd_v        = 1.2
.param vret_v       = 0.30
.param vcmr_v       = 0.40
.param level_low    = 0.10
.param level_high   = 0.60
.param level_lower  = 0.225
.param level_upper  = 0.475
.param rsource      = 100
.param cload        = 1p
.param edge         = 0.1n
.param read_period  = 200n
.param reads_at     = 400n
.param never        = 1

.csparam vret_v      = vret_v
.csparam vcmr_v      = vcmr_v
.csparam level_low   = level_low
.csparam level_high  = level_high

* ------------------------------------------------------------------------------
* cell with its own gate sources
* ------------------------------------------------------------------------------
* A slot is written in the write period that starts at "start" and again every
* "again" seconds, and read once in the read period that starts at "read".
.subckt slot wb ret ro rb vdd vss start=0 again=1 read=1
xcell wb ret ro rb p1 p1b p2 p3 p3b p3 vdd vss sca_cell

* S2 opens at the next WCK edge and S1 1 ns later
vp2  p2  vss pulse(0       {vdd_v} {start+2n} {edge} {edge} {23n-edge} {again})
vp1  p1  vss pulse(0       {vdd_v} {start+2n} {edge} {edge} {24n-edge} {again})
vp1b p1b vss pulse({vdd_v} 0       {start+2n} {edge} {edge} {24n-edge} {again})

* RSEL on S3 and S4
vp3  p3  vss pulse(0       {vdd_v} {read+52n} {edge} {edge} {148n-2*edge} {never})
vp3b p3b vss pulse({vdd_v} 0       {read+52n} {edge} {edge} {148n-2*edge} {never})
.ends slot

* ------------------------------------------------------------------------------
* supplies and buses
* ------------------------------------------------------------------------------
vdd  vdd     0   {vdd_v}
vret ret_src 0   {vret_v}
vcmr cmr     0   {vcmr_v}
rret ret_src ret {rsource}
rrb  cmr     rb  {rsource}
cro  ro      0   {cload}

* write bus, eight write periods repeated every 200 ns
* The second half mirrors the first, so a cell rewritten 300 ns later always
* steps across the range from the level it holds.
vwb wb_src 0 pwl(
+     0n {level_lower}   1.5n {level_lower}    2n {level_low}
+  26.5n {level_low}    27.0n {level_high}    51.5n {level_high}
+  52.0n {level_lower}  76.5n {level_lower}   77.0n {level_upper}
+ 101.5n {level_upper} 102.0n {level_high}   126.5n {level_high}
+ 127.0n {level_low}   151.5n {level_low}    152.0n {level_upper}
+ 176.5n {level_upper} 177.0n {level_lower}  200.0n {level_lower}) r=0
rwb wb_src wb {rsource}

* read reset, output bus to VCMR while RST is high
vrst rst 0 pulse(0 {vdd_v} {reads_at} {edge} {edge} {50n-edge} {read_period})
brst ro cmr i = v(rst)/{vdd_v}*(v(ro)-v(cmr))/{rsource}

* ------------------------------------------------------------------------------
* row
* ------------------------------------------------------------------------------
* Cells 0 to 3 are written once and then read one after another. Cells 4 to
* 15 stay in the write ring, which comes back to each of them every 300 ns.
xs0  wb ret ro rb vdd 0 slot start=0n   again={never} read={reads_at}
xs1  wb ret ro rb vdd 0 slot start=25n  again={never} read={reads_at+read_period}
xs2  wb ret ro rb vdd 0 slot start=50n  again={never} read={reads_at+2*read_period}
xs3  wb ret ro rb vdd 0 slot start=75n  again={never} read={reads_at+3*read_period}
xs4  wb ret ro rb vdd 0 slot start=100n again=300n    read={never}
xs5  wb ret ro rb vdd 0 slot start=125n again=300n    read={never}
xs6  wb ret ro rb vdd 0 slot start=150n again=300n    read={never}
xs7  wb ret ro rb vdd 0 slot start=175n again=300n    read={never}
xs8  wb ret ro rb vdd 0 slot start=200n again=300n    read={never}
xs9  wb ret ro rb vdd 0 slot start=225n again=300n    read={never}
xs10 wb ret ro rb vdd 0 slot start=250n again=300n    read={never}
xs11 wb ret ro rb vdd 0 slot start=275n again=300n    read={never}
xs12 wb ret ro rb vdd 0 slot start=300n again=300n    read={never}
xs13 wb ret ro rb vdd 0 slot start=325n again=300n    read={never}
xs14 wb ret ro rb vdd 0 slot start=350n again=300n    read={never}
xs15 wb ret ro rb vdd 0 slot start=375n again=300n    read={never}

* ------------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------------
* Every plate and the read output bus float at the operating point, where
* leakage alone sets them, and the gmin steps failed for some cell sizes.
* The nodesets start Newton near the solution and leave the solution as it is.
.nodeset v(ro)={vcmr_v}
.nodeset v(xs0.xcell.sig)={vret_v} v(xs0.xcell.ref)={vret_v} v(xs1.xcell.sig)={vret_v} v(xs1.xcell.ref)={vret_v}
.nodeset v(xs2.xcell.sig)={vret_v} v(xs2.xcell.ref)={vret_v} v(xs3.xcell.sig)={vret_v} v(xs3.xcell.ref)={vret_v}
.nodeset v(xs4.xcell.sig)={vret_v} v(xs4.xcell.ref)={vret_v} v(xs5.xcell.sig)={vret_v} v(xs5.xcell.ref)={vret_v}
.nodeset v(xs6.xcell.sig)={vret_v} v(xs6.xcell.ref)={vret_v} v(xs7.xcell.sig)={vret_v} v(xs7.xcell.ref)={vret_v}
.nodeset v(xs8.xcell.sig)={vret_v} v(xs8.xcell.ref)={vret_v} v(xs9.xcell.sig)={vret_v} v(xs9.xcell.ref)={vret_v}
.nodeset v(xs10.xcell.sig)={vret_v} v(xs10.xcell.ref)={vret_v} v(xs11.xcell.sig)={vret_v} v(xs11.xcell.ref)={vret_v}
.nodeset v(xs12.xcell.sig)={vret_v} v(xs12.xcell.ref)={vret_v} v(xs13.xcell.sig)={vret_v} v(xs13.xcell.ref)={vret_v}
.nodeset v(xs14.xcell.sig)={vret_v} v(xs14.xcell.ref)={vret_v} v(xs15.xcell.sig)={vret_v} v(xs15.xcell.ref)={vret_v}
.tran 5n 1.2u 0 1n

.control
set num_threads=1
save wb ret ro rb xs0.xcell.sig xs0.xcell.ref xs1.xcell.sig xs1.xcell.ref
+ xs4.xcell.sig xs4.xcell.ref xs8.xcell.sig xs8.xcell.ref
run
rusage everything

let stop = time[length(time)-1]
echo "rate.simulated_s = $&stop"

* Cs at the end of track
* Cells 0 and 1 are first writes, cell 4 is rewritten 0.5 V down and cell 8
* 0.5 V up, the latter during the read of cell 0.
let cs0 = v(xs0.xcell.sig) - v(xs0.xcell.ref)
let cs1 = v(xs1.xcell.sig) - v(xs1.xcell.ref)
let cs4 = v(xs4.xcell.sig) - v(xs4.xcell.ref)
let cs8 = v(xs8.xcell.sig) - v(xs8.xcell.ref)
meas tran held0 find cs0 at=24.9n
meas tran held1 find cs1 at=49.9n
meas tran held4 find cs4 at=424.9n
meas tran held8 find cs8 at=524.9n
let error0 = 1e3*(held0 - (level_low - vret_v))
let error1 = 1e3*(held1 - (level_high - vret_v))
let error4 = 1e3*(held4 - (level_low - vret_v))
let error8 = 1e3*(held8 - (level_high - vret_v))
echo "rate.track_cell0_v = $&held0"
echo "rate.track_cell1_v = $&held1"
echo "rate.track_cell4_v = $&held4"
echo "rate.track_cell8_v = $&held8"
echo "rate.track_error_cell0_mv = $&error0"
echo "rate.track_error_cell1_mv = $&error1"
echo "rate.track_error_cell4_mv = $&error4"
echo "rate.track_error_cell8_mv = $&error8"

* reference plate of cell 0 on the bottom read bus
* Taken just before the WCK edge at 550 ns to keep the write edges out.
meas tran read_ref find v(xs0.xcell.ref) at=549.9n
let read_error = 1e3*(read_ref - vcmr_v)
echo "rate.read_ref_cell0_v = $&read_ref"
echo "rate.read_error_cell0_mv = $&read_error"
.endc
.end
