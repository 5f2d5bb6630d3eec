* ------------------------------------------------------------------------------
* cell.inc: Ron, time constant and S2 charge of the sized cells
* ------------------------------------------------------------------------------

* supplies, levels and S2 gate edges
vdd vdd 0 1.2
vlev lev 0 0.35
vret ret 0 0.30
vcm cm 0 0.40
vp2fast p2fast 0 pulse(1.2 0 1n 100p 100p 10n 20n)
vp2slow p2slow 0 pulse(1.2 0 1n 500p 500p 10n 20n)

* ---- cs1p0 ----------------------------------------------------------------------
.subckt cell_cs1p0 wb ret ro rb p1 p1b p2 p3 p3b p4 vdd vss
.include cs1p0/sca_cell.spice
xcell wb ret ro rb p1 p1b p2 p3 p3b p4 vdd vss sca_cell
.ends

* S1 and S3 in series, 1 mV across
vw13_cs1p0 w13_cs1p0 lev 1m
x13_cs1p0 w13_cs1p0 ret lev cm vdd 0 0 vdd 0 0 vdd 0 cell_cs1p0

* S2 and S4 in series, 1 mV across
vr24_cs1p0 r24_cs1p0 lev 1m
x24_cs1p0 cm r24_cs1p0 cm lev 0 vdd vdd 0 vdd vdd vdd 0 cell_cs1p0

* track with S1 and S2 closed, return bus through Rout
vac_cs1p0 wac_cs1p0 0 dc 0.35 ac 1
rout_cs1p0 retac_cs1p0 ret 100
xac_cs1p0 wac_cs1p0 retac_cs1p0 cm cm vdd 0 vdd 0 vdd 0 vdd 0 cell_cs1p0

* S2 opening with S1 closed, return bus through Rout and an ammeter
* The write-bus source supplies exactly the charge that S2 leaves on the
* reference plate, so Cs needs no value of its own here.
vwlo_cs1p0 wlo_cs1p0 0 0.10
vwhi_cs1p0 whi_cs1p0 0 0.60
vwsl_cs1p0 wsl_cs1p0 0 0.60
rlo_cs1p0 rlo_cs1p0 mlo_cs1p0 100
vmlo_cs1p0 mlo_cs1p0 ret 0
rhi_cs1p0 rhi_cs1p0 mhi_cs1p0 100
vmhi_cs1p0 mhi_cs1p0 ret 0
rsl_cs1p0 rsl_cs1p0 msl_cs1p0 100
vmsl_cs1p0 msl_cs1p0 ret 0
xlo_cs1p0 wlo_cs1p0 rlo_cs1p0 cm cm vdd 0 p2fast 0 vdd 0 vdd 0 cell_cs1p0
xhi_cs1p0 whi_cs1p0 rhi_cs1p0 cm cm vdd 0 p2fast 0 vdd 0 vdd 0 cell_cs1p0
xsl_cs1p0 wsl_cs1p0 rsl_cs1p0 cm cm vdd 0 p2slow 0 vdd 0 vdd 0 cell_cs1p0

* ---- cs0p5 ----------------------------------------------------------------------
.subckt cell_cs0p5 wb ret ro rb p1 p1b p2 p3 p3b p4 vdd vss
.include cs0p5/sca_cell.spice
xcell wb ret ro rb p1 p1b p2 p3 p3b p4 vdd vss sca_cell
.ends

* S1 and S3 in series, 1 mV across
vw13_cs0p5 w13_cs0p5 lev 1m
x13_cs0p5 w13_cs0p5 ret lev cm vdd 0 0 vdd 0 0 vdd 0 cell_cs0p5

* S2 and S4 in series, 1 mV across
vr24_cs0p5 r24_cs0p5 lev 1m
x24_cs0p5 cm r24_cs0p5 cm lev 0 vdd vdd 0 vdd vdd vdd 0 cell_cs0p5

* track with S1 and S2 closed, return bus through Rout
vac_cs0p5 wac_cs0p5 0 dc 0.35 ac 1
rout_cs0p5 retac_cs0p5 ret 100
xac_cs0p5 wac_cs0p5 retac_cs0p5 cm cm vdd 0 vdd 0 vdd 0 vdd 0 cell_cs0p5

* S2 opening with S1 closed, return bus through Rout and an ammeter
* The write-bus source supplies exactly the charge that S2 leaves on the
* reference plate, so Cs needs no value of its own here.
vwlo_cs0p5 wlo_cs0p5 0 0.10
vwhi_cs0p5 whi_cs0p5 0 0.60
vwsl_cs0p5 wsl_cs0p5 0 0.60
rlo_cs0p5 rlo_cs0p5 mlo_cs0p5 100
vmlo_cs0p5 mlo_cs0p5 ret 0
rhi_cs0p5 rhi_cs0p5 mhi_cs0p5 100
vmhi_cs0p5 mhi_cs0p5 ret 0
rsl_cs0p5 rsl_cs0p5 msl_cs0p5 100
vmsl_cs0p5 msl_cs0p5 ret 0
xlo_cs0p5 wlo_cs0p5 rlo_cs0p5 cm cm vdd 0 p2fast 0 vdd 0 vdd 0 cell_cs0p5
xhi_cs0p5 whi_cs0p5 rhi_cs0p5 cm cm vdd 0 p2fast 0 vdd 0 vdd 0 cell_cs0p5
xsl_cs0p5 wsl_cs0p5 rsl_cs0p5 cm cm vdd 0 p2slow 0 vdd 0 vdd 0 cell_cs0p5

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

* switch Ron against level
dc vlev 0.10 0.70 0.01
foreach v cs1p0 cs0p5
  let i13 = abs(i(vw13_{$v}))
  let r1 = (v(w13_{$v}) - v(x13_{$v}.xcell.sig))/i13
  let r3 = (v(x13_{$v}.xcell.sig) - v(lev))/i13
  let i24 = abs(i(vr24_{$v}))
  let r2 = (v(r24_{$v}) - v(x24_{$v}.xcell.ref))/i24
  let r4 = (v(x24_{$v}.xcell.ref) - v(lev))/i24
  meas dc r1w MAX r1 from=0.0999 to=0.6001
  meas dc r1l MAX_AT r1 from=0.0999 to=0.6001
  meas dc r3w MAX r3 from=0.1999 to=0.7001
  meas dc r3l MAX_AT r3 from=0.1999 to=0.7001
  meas dc r2v FIND r2 AT=0.30
  meas dc r4v FIND r4 AT=0.40
  echo "cell.{$corner}.{$v}.s1_ron_worst_ohm   = $&r1w"
  echo "cell.{$corner}.{$v}.s1_worst_level_v   = $&r1l"
  echo "cell.{$corner}.{$v}.s2_ron_300mv_ohm   = $&r2v"
  echo "cell.{$corner}.{$v}.s3_ron_worst_ohm   = $&r3w"
  echo "cell.{$corner}.{$v}.s3_worst_level_v   = $&r3l"
  echo "cell.{$corner}.{$v}.s4_ron_400mv_ohm   = $&r4v"
end

* cell time constant from the -3 dB frequency, at every 0.1 V of the range
foreach v cs1p0 cs0p5
  set tauw = 0
  foreach level 0.10 0.20 0.30 0.40 0.50 0.60
    alter vac_{$v} dc = $level
    ac dec 100 1e7 1e11
    let hm = mag(v(xac_{$v}.xcell.sig) - v(xac_{$v}.xcell.ref))
    meas ac f3 WHEN hm=0.70711 FALL=1
    let tau = 1e9/(2*pi*f3)
    echo "cell.{$corner}.{$v}.tau_ns_{$level}v = $&tau"
    if tau > $tauw
      set tauw = "$&tau"
    end
  end
  echo "cell.{$corner}.{$v}.tau_worst_ns = $tauw"
end

* S2 opening: step on Cs before S1 opens, charge to each side
tran 0.1n 3n 0 5p
foreach v cs1p0 cs0p5
  foreach case lo hi sl
    let dv = v(x{$case}_{$v}.xcell.sig) - v(x{$case}_{$v}.xcell.ref)
    meas tran dv0 FIND dv AT=0.9n
    meas tran dv1 FIND dv AT=2.9n
    meas tran qwb INTEG i(vw{$case}_{$v}) from=0.9n to=2.9n
    meas tran qret INTEG i(vm{$case}_{$v}) from=0.9n to=2.9n
    let step = (dv1 - dv0)*1e3
    let qref = qwb*1e15
    let qtot = qref + qret*1e15
    let share = qref/qtot
    let cs = -qwb/(dv1 - dv0)*1e12
    echo "cell.{$corner}.{$v}.s2_{$case}.step_mv     = $&step"
    echo "cell.{$corner}.{$v}.s2_{$case}.q_ref_fc    = $&qref"
    echo "cell.{$corner}.{$v}.s2_{$case}.q_total_fc  = $&qtot"
    echo "cell.{$corner}.{$v}.s2_{$case}.ref_share   = $&share"
    echo "cell.{$corner}.{$v}.s2_{$case}.cs_pf       = $&cs"
  end
end
.endc
