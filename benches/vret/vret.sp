vret: return-bus level of ret_buf at its operating point
* ------------------------------------------------------------------------------
* vret.sp: VRET - VREFW of ret_buf alone
* ------------------------------------------------------------------------------
* llascasizer netlist renders this deck into build/VARIANT/benches/vret.sp
* with the level and bus wiring of specs/VARIANT.toml, and the rendered deck
* is the one that runs. signoff drops its model and cell lines and supplies its
* own, with the corner's parameters after the deck. They serve a run by hand at
* tt of the rendered deck, beside the kit's .spiceinit:
*   cd build/VARIANT/benches && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b vret.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ret_buf.spice
.param vdd = 1.2

* ------------------------------------------------------------------------------
* levels
* ------------------------------------------------------------------------------
.param vrefw_v = 0.30
.param ibias   = 10u

* ------------------------------------------------------------------------------
* supplies and follower
* ------------------------------------------------------------------------------
* INN of ret_buf is tied to its replica's output REP, as in the channel.
vdd     vdd   0   {vdd}
vrefw   vrefw 0   {vrefw_v}
ibr     vdd   ib  {ibias}
xreturn vrefw rep rep ret ib vdd 0 ret_buf

* ------------------------------------------------------------------------------
* return-bus wiring
* ------------------------------------------------------------------------------
* The bench has no cells, and the wiring of the specification file is its load:
* four equal sections, R/4 in series and C/4 to VSS at each tap. It carries no
* current at the operating point. The wiring leaves the bench when it
* instantiates the extracted sca_channel (step 9).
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

* One mismatch sample at tt of an earlier ret_buf converged to a point with
* IB near -1.9 MV, which carries no device's current. The nodeset starts IB
* near the voltage of its diode.
.nodeset v(ib)=0.55

.control
set num_threads=1
op
* VRET at the far tap, the same as at ret_buf's output with no current
let vret = 1e3 * (v(ret4) - v(vrefw))
echo "vret_mv = $&vret"
.endc
.end
