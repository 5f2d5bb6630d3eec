vret: return-bus level of ret_buf at its operating point
* ------------------------------------------------------------------------------
* vret.sp: VRET - VREFW of ret_buf alone
* ------------------------------------------------------------------------------
* signoff drops the model and cell lines below and supplies its own, with the
* corner's parameters after the deck. They serve a run by hand at tt on cs1p0,
* from the project's root:
*   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
*   ngspice -b benches/vret/vret.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/cs1p0/ret_buf.spice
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

* One mismatch sample at tt of an earlier ret_buf converged to a point with
* IB near -1.9 MV, which carries no device's current. The nodeset starts IB
* near the voltage of its diode.
.nodeset v(ib)=0.55

.control
set num_threads=1
op
let vret = 1e3 * (v(ret) - v(vrefw))
echo "vret_mv = $&vret"
.endc
.end
