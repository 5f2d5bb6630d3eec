loop: loop gain of write_amp and ret_buf on a row of 16 sca_cell
* ------------------------------------------------------------------------------
* loop.sp: loop gain of the write-path followers
* ------------------------------------------------------------------------------
* llascasizer netlist renders this deck into build/VARIANT/benches/loop.sp
* with the levels and bus wiring of specs/VARIANT.toml, and the rendered deck
* is the one that runs. signoff drops its model and cell lines and supplies its
* own, with the corner's parameters after the deck. They serve a run by hand at
* tt of the rendered deck, beside the kit's .spiceinit:
*   cd build/VARIANT/benches && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b loop.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../sca_cell.spice
.include ../write_amp.spice
.include ../ret_buf.spice
.param vdd = 1.2

* ------------------------------------------------------------------------------
* levels and break
* ------------------------------------------------------------------------------
.param vin_v    = 0.35
.param vrefw_v  = 0.30
.param vcmr_v   = 0.40
.param ibias    = 10u
.param lbreak   = 1g
.param cbreak   = 1

* ------------------------------------------------------------------------------
* bus wiring
* ------------------------------------------------------------------------------
* Each bus runs from its amplifier's output to the far cell as four equal
* sections, R/4 in series and C/4 to VSS at each tap, with the wiring of the
* specification file. The wiring leaves the bench when it instantiates the
* extracted sca_channel (step 9), whose buses are extracted with their RC.
.param write_pf   = 0.1
.param write_ohm  = 100
.param return_pf  = 0.1
.param return_ohm = 100

* ------------------------------------------------------------------------------
* row
* ------------------------------------------------------------------------------
* The buses of a copy, from wb and ret at its amplifiers, and its 16 cells.
* Cell 0 has its own gates and sits at the far tap with three cells whose
* switches are all open, and the other cells sit four to a tap.
.subckt row wb ret cmr p1 p1b p2 vdd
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
xcell0  wb4 ret4 cmr cmr p1 p1b p2 0 vdd 0 vdd 0 sca_cell
xcell1  wb4 ret4 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell2  wb4 ret4 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell3  wb4 ret4 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell4  wb3 ret3 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell5  wb3 ret3 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell6  wb3 ret3 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell7  wb3 ret3 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell8  wb2 ret2 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell9  wb2 ret2 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell10 wb2 ret2 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell11 wb2 ret2 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell12 wb1 ret1 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell13 wb1 ret1 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell14 wb1 ret1 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell15 wb1 ret1 cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
.ends row

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vin   vin   0 {vin_v}
vrefw vrefw 0 {vrefw_v}
vcmr  cmr   0 {vcmr_v}
vtest probe 0 dc 0 ac 1

* ------------------------------------------------------------------------------
* write_amp broken, one cell tracking
* ------------------------------------------------------------------------------
ibw_a   vdd ibw_a {ibias}
ibr_a   vdd ibr_a {ibias}
xwrite_a  vin   inn_a wb_a        ibw_a vdd 0 write_amp
xreturn_a vrefw rep_a rep_a ret_a ibr_a vdd 0 ret_buf
lbreak_a  wb_a  inn_a {lbreak}
cbreak_a  inn_a probe {cbreak}
xrow_a    wb_a  ret_a cmr vdd 0 vdd vdd row

* ------------------------------------------------------------------------------
* ret_buf broken, one cell tracking
* ------------------------------------------------------------------------------
* The servo loop of ret_buf is broken between the replica's output REP and
* the sensing input INN. The row loads the return bus OUT.
ibw_b   vdd ibw_b {ibias}
ibr_b   vdd ibr_b {ibias}
xwrite_b  vin   wb_b  wb_b        ibw_b vdd 0 write_amp
xreturn_b vrefw inn_b rep_b ret_b ibr_b vdd 0 ret_buf
lbreak_b  rep_b inn_b {lbreak}
cbreak_b  inn_b probe {cbreak}
xrow_b    wb_b  ret_b cmr vdd 0 vdd vdd row

* ------------------------------------------------------------------------------
* ret_buf broken, every switch open
* ------------------------------------------------------------------------------
ibw_c   vdd ibw_c {ibias}
ibr_c   vdd ibr_c {ibias}
xwrite_c  vin   wb_c  wb_c        ibw_c vdd 0 write_amp
xreturn_c vrefw inn_c rep_c ret_c ibr_c vdd 0 ret_buf
lbreak_c  rep_c inn_c {lbreak}
cbreak_c  inn_c probe {cbreak}
xrow_c    wb_c  ret_c cmr 0 vdd 0 vdd row

* ------------------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------------------
* The idle plates float, held only by the leakage of open switches. With the
* three copies together every gmin and source step failed, with or without
* nodesets, so each node gets a resistance to ground. With the bus wiring,
* 1e12 ohm, the size of the default gmin, failed again on the extracted cells
* of cs0p5 at ss, and at tt the transient operating point left write_amp off;
* 1e10 ohm converged at tt, ss and ff in both variants without stepping, with
* margins within 0.02 degree of the runs at 1e12 ohm that converged from
* nodesets of the taps (every corner of cs1p0, ss and ff of cs0p5; signoff sim
* runs of 2026-12-21). Single copies without it gave the same margins within
* 0.001 degree.
.option rshunt=1e10

.control
set num_threads=1
ac dec 20 1 10g

let write_amp      = -v(wb_a) / v(inn_a)
let ret_buf_closed = -v(rep_b) / v(inn_b)
let ret_buf_open   = -v(rep_c) / v(inn_c)
wrdata write_amp.txt      write_amp
wrdata ret_buf_closed.txt ret_buf_closed
wrdata ret_buf_open.txt   ret_buf_open

* run time, read from the log by run_time.awk
rusage everything
.endc
.end
