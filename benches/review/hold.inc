* ------------------------------------------------------------------------------
* hold.inc: held sample after a falling input, with read
* ------------------------------------------------------------------------------
.include cs1p0/sca_cell.spice

* ---------------------------------------------------------------- levels
.param vdd_v    = 1.2
.param vret_v   = 0.30
.param vcmr_v   = 0.40
.param vhold_v  = 0.60
.param slew     = 3n
.param edge     = 0.1n
.param period   = 25n
.param sample   = 20n
.param s1_delay = 1.6n

* stimulus and read time, set by the control block
.param drop_v   = 0
.param swing_v  = 0
.param read_at  = 30n
.param sink_a   = 0

* ---------------------------------------------------------------- supplies
Vdd  VDD 0 {vdd_v}
Vret RET 0 {vret_v}
Vcmr CMR 0 {vcmr_v}

* ---------------------------------------------------------------- write bus
* The bus falls by drop_v from the sampling edge at 0.5 V per 3 ns, then
* toggles by swing_v every period as if other cells were written.
Vfall FALL 0 PWL(0 {vhold_v} {sample} {vhold_v} {sample+slew} {vhold_v-drop_v})
Vwrite WB FALL PULSE(0 {swing_v} {sample+period} {slew} {slew} {period-slew} {2*period})

* ---------------------------------------------------------------- cell gates
* S2 opens at the sampling edge and S1 at the late end of its window.
Vp2  P2  0 PWL(0 {vdd_v} {sample} {vdd_v} {sample+edge} 0)
Vp1  P1  0 PWL(0 {vdd_v} {sample+s1_delay} {vdd_v} {sample+s1_delay+edge} 0)
Vp1b P1B 0 PWL(0 0 {sample+s1_delay} 0 {sample+s1_delay+edge} {vdd_v})
Vp4  P4  0 PWL(0 0 {read_at+2n} 0 {read_at+2n+edge} {vdd_v})
Vp3  P3  0 PWL(0 0 {read_at+2n} 0 {read_at+2n+edge} {vdd_v})
Vp3b P3B 0 PWL(0 {vdd_v} {read_at+2n} {vdd_v} {read_at+2n+edge} 0)

Xcell WB RET OUT RB P1 P1B P2 P3 P3B P4 VDD 0 sca_cell

* extra leakage out of the signal plate
* The source reaches the cell's inner net by its flattened name, which
* ngspice accepts at the top level.
Isink xcell.sig 0 PWL(0 0 25n 0 26n {sink_a})

* ---------------------------------------------------------------- ideal read
* Behavioural amplifier with its reset switches, so the read value depends on
* the charge of the reference plate only.
.model swideal sw(vt=0.6 vh=0.1 ron=1 roff=1e15)
Vrst RST 0 PWL(0 {vdd_v} {read_at} {vdd_v} {read_at+edge} 0)
Sbus    RB  CMR RST 0 swideal
Sfollow OUT RB  RST 0 swideal
Gamp    OUT 0   RB  CMR 1m
Ramp    OUT 0   10meg
Cload   OUT 0   1p
Cbus    RB  0   0.12p

* ---------------------------------------------------------------- switch leakage
* A second cell with every switch open and both plates forced, for the DC
* sweeps. The plate sources reach the inner nets by their flattened names.
Vleakbus LWB  0 0.10
Vleak2   LD2  0 {vret_v}
Vleak3   LRO  0 {vcmr_v}
Vleak4   LD4  0 {vcmr_v}
Voff     LOFF 0 0
Vplate   xleak.ref 0 {vret_v}
Vsignal  xleak.sig 0 0.28
Xleak LWB LD2 LRO LD4 LOFF VDD LOFF LOFF VDD LOFF VDD 0 sca_cell

.option reltol=1e-4

.control
set num_threads=1
set noaskquit

* S2 and S4 leakage into the reference plate
dc Vplate -0.20 0.30 0.01
foreach level -0.20 0.00 0.03 0.30
  meas dc s2 find i(Vleak2) at=$level
  meas dc s4 find i(Vleak4) at=$level
  let s2_pa = -1e12 * s2
  let s4_pa = -1e12 * s4
  echo "leak.s2_pa[$level] = $&s2_pa"
  echo "leak.s4_pa[$level] = $&s4_pa"
end

* S1 and S3 leakage out of the signal plate
dc Vsignal 0 0.60 0.01
foreach level 0.10 0.20 0.28 0.40
  meas dc sig find i(Vsignal) at=$level
  let sig_pa = -1e12 * sig
  echo "leak.sig_out_pa[$level] = $&sig_pa"
end

* quiet, falling, written and sunk cases, each read early and after 2.5 us
set cases  = ( quiet fall write sink )
set drops  = ( 0     0.5  0.5   0.5  )
set swings = ( 0     0    0.5   0    )
set sinks  = ( 0     0    0     200p )
foreach k 1 2 3 4
  set case = $cases[$k]
  alterparam drop_v = $drops[$k]
  alterparam swing_v = $swings[$k]
  alterparam sink_a = $sinks[$k]

  alterparam read_at = 30n
  reset
  tran 10n 130n 0 1n
  meas tran sig_open  find v(xcell.sig) at=22n
  meas tran ref_open  find v(xcell.ref) at=22n
  meas tran sig_early find v(xcell.sig) at=29n
  meas tran ref_early find v(xcell.ref) at=29n
  meas tran out_early find v(out) at=110n
  set out_early = "$&out_early"
  echo "hold.sig_open_v[$case] = $&sig_open"
  echo "hold.ref_open_v[$case] = $&ref_open"
  echo "hold.sig_early_v[$case] = $&sig_early"
  echo "hold.ref_early_v[$case] = $&ref_early"

  alterparam read_at = 2530n
  reset
  tran 10n 2630n 0 1n
  meas tran sig_late find v(xcell.sig) at=2529n
  meas tran ref_late find v(xcell.ref) at=2529n
  meas tran ref_low  min v(xcell.ref) from=25n to=2529n
  meas tran ret_q    integ i(Vret) from=25n to=2529n
  meas tran out_late find v(out) at=2610n
  let ret_fc = -1e15 * ret_q
  let droop_mv = 1000 * (out_late - $out_early)
  echo "hold.sig_late_v[$case] = $&sig_late"
  echo "hold.ref_late_v[$case] = $&ref_late"
  echo "hold.ref_low_v[$case] = $&ref_low"
  echo "hold.s2_charge_fc[$case] = $&ret_fc"
  echo "hold.droop_mv[$case] = $&droop_mv"
end
.endc
