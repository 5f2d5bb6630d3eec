powerup: ret_buf and a row of 16 idle sca_cell as VDD ramps up
* ------------------------------------------------------------------------------
* powerup.sp: return-bus settling of ret_buf after power-up
* ------------------------------------------------------------------------------
* llascasizer netlist renders this deck into build/VARIANT/benches/powerup.sp
* with the level and bus wiring of specs/VARIANT.toml, and the rendered deck
* is the one that runs. signoff drops its model and cell lines and supplies its
* own, with the corner's parameters after the deck. They serve a run by hand at
* tt of the rendered deck, beside the kit's .spiceinit:
*   cd build/VARIANT/benches && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b powerup.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../sca_cell.spice
.include ../ret_buf.spice
.param vdd = 1.2

* ------------------------------------------------------------------------------
* levels and timing
* ------------------------------------------------------------------------------
.param vrefw_v   = 0.30
.param ibias     = 10u
.param ramp      = 1u
.param stop      = 3u
.param window_mv = 10

.csparam vrefw_v   = vrefw_v
.csparam stop      = stop
.csparam window_mv = window_mv

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------
* VREFW stands from the start. The bias current rises with VDD, as from a
* mirror on the same supply, so that no current is forced into IB while the
* supply is still at 0 V.
vdd   vdd   0  pwl(0 0 {ramp} {vdd})
vrefw vrefw 0  {vrefw_v}
ibr   vdd   ib pwl(0 0 {ramp} {ibias})

* ------------------------------------------------------------------------------
* return path
* ------------------------------------------------------------------------------
* INN of ret_buf is tied to its replica's output REP, as in the channel.
xreturn vrefw rep rep ret ib vdd 0 ret_buf

* ------------------------------------------------------------------------------
* return-bus wiring
* ------------------------------------------------------------------------------
* The return bus runs from ret_buf's output to the far cell as four equal
* sections, R/4 in series and C/4 to VSS at each tap, with the wiring of the
* specification file. The write bus is grounded, so it carries no wiring. The
* wiring leaves the bench when it instantiates the extracted sca_channel
* (step 9).
.param return_pf  = 0.1
.param return_ohm = 100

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
* Every switch is open. The write and read buses are grounded, since no
* switch joins them to a plate, and they reach the return bus only through
* the leakage of the open switches. The cells sit four to a tap.
xcell0  0 ret4 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell1  0 ret4 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell2  0 ret4 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell3  0 ret4 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell4  0 ret3 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell5  0 ret3 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell6  0 ret3 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell7  0 ret3 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell8  0 ret2 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell9  0 ret2 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell10 0 ret2 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell11 0 ret2 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell12 0 ret1 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell13 0 ret1 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell14 0 ret1 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell
xcell15 0 ret1 0 0 0 vdd 0 0 vdd 0 vdd 0 sca_cell

.control
set num_threads=1
save vdd vrefw ret ret4 rep
tran 1n $&stop 0 1n

* ------------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------------
* powerup_ns is the last entry of VRET, at the far tap, into the window. A run
* that ends outside it prints no powerup_ns, so that the figure is missing.
let offset   = v(ret4) - vrefw_v
let error_mv = 1e3 * abs(offset)
let last     = length(offset) - 1
let vret     = 1e3 * offset[last]
let final_mv = error_mv[last]
if final_mv < window_mv
  meas tran entered when error_mv=$&window_mv fall=last
  let powerup = 1e9 * entered
  echo "powerup_ns = $&powerup"
end
echo "vret_mv = $&vret"
.endc
.end
