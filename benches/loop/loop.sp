loop: loop gain of write_amp and ret_buf on a row of 16 sca_cell
* ------------------------------------------------------------------------------
* loop.sp: loop gain of the write-path followers
* ------------------------------------------------------------------------------
* signoff drops the model and cell lines below and supplies its own, with the
* corner's parameters after the deck. They serve a run by hand at tt on cs1p0,
* from a folder two levels below the project's root, such as build/loop:
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
*   ngspice -b ../../benches/loop/loop.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/cs1p0/sca_cell.spice
.include ../../build/cs1p0/write_amp.spice
.include ../../build/cs1p0/ret_buf.spice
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
* row
* ------------------------------------------------------------------------------
* Cell 0 has its own gates. The other cells have every switch open.
.subckt row wb ret cmr p1 p1b p2 vdd
xcell0  wb ret cmr cmr p1 p1b p2 0 vdd 0 vdd 0 sca_cell
xcell1  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell2  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell3  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell4  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell5  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell6  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell7  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell8  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell9  wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell10 wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell11 wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell12 wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell13 wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell14 wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
xcell15 wb ret cmr cmr 0  vdd 0  0 vdd 0 vdd 0 sca_cell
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
* nodesets, so each node gets 1e12 ohm to ground, the size of the default gmin.
* Single copies without it gave the same margins within 0.001 degree.
.option rshunt=1e12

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
