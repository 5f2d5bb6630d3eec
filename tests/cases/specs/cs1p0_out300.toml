# ------------------------------------------------------------------------------
# cs1p0_out300.toml: cs1p0 with 300 uA output stages
# ------------------------------------------------------------------------------
# The limits, corners and bench timing come from the locked limits file and are
# not repeated here.
variant = "cs1p0"
limits  = "signoff/sca_channel.limits.toml"
cells   = 16

[cs]
value_pf = 1.0
unit_um  = 9.1

# the input range starts here and spans range_v of the limits file
[levels]
vin_low_v = 0.10
vret_v    = 0.30
vcmr_v    = 0.40

[timing]
blank_ns     = 2.0
gate_edge_ps = 100     # switch gate edge, rail to rail, assumed until col_drv is sized

# cell time constant at the worst corner and level, with S1 and S2 closed
[track]
tau_ns   = 1.0
rout_ohm = 100     # ret_buf output, assumed until the follower is sized
s2_share = 0.25
margin   = 0.05

# switch pole of the read loop, (Ron3 + Ron4) x Cs Cp / (Cs + Cp)
[read]
cp_pf         = 0.30    # bottom read bus and amplifier input, assumed
switch_tau_ns = 0.5
s4_share      = 0.30

[switches]
l_um           = 0.13
max_finger_um  = 5.0
max_fingers    = 8
step_um        = 0.05
level_step_mv  = 5

# write amplifier, a follower of VIN on the write bus
[write_amp]
iref_ua       = 10        # into IB
itail_ua      = 150
icasc_ua      = 65        # each cascode branch
iq_ua         = 300       # output stage at mid-range, tt
cc_pf         = 0.8       # both Miller capacitors together
wiring_pf     = 0.1       # write bus wiring
slew_ns       = 3         # targets of the settling budget
tau_ns        = 1
pm_deg        = 60

# gm/ID at tt and L of each device role
mirror_n  = { gm_id = 24.6, l_um = 0.5 }
mirror_p  = { gm_id = 21.7, l_um = 0.5 }
pair      = { gm_id = 25.9, l_um = 0.26 }
cascode_n = { gm_id = 19.8, l_um = 0.26 }
source_p  = { gm_id = 12.5, l_um = 2 }
cascode_p = { gm_id = 17  , l_um = 0.26 }
float_n   = { gm_id = 24  , l_um = 0.26 }
float_p   = { gm_id = 24  , l_um = 0.26 }
out_n     = { gm_id = 16  , l_um = 0.18 }
out_p     = { gm_id = 13  , l_um = 0.18 }
shift_n   = { gm_id = 28.5, l_um = 1 }
shift_p   = { gm_id = 5   , l_um = 1 }

# return-bus follower of VREFW
[ret_buf]
iref_ua       = 10        # into IB
itail_ua      = 150
icasc_ua      = 40        # each cascode branch
iq_ua         = 300       # output stage at mid-range, tt
cc_pf         = 0.8       # both Miller capacitors together
wiring_pf     = 0.1       # return bus wiring
decoupling_pf = 0         # none drawn
slew_ns       = 3         # targets of the settling budget
tau_ns        = 1
pm_deg        = 45

# gm/ID at tt and L of each device role
mirror_n  = { gm_id = 24.6, l_um = 0.5 }
mirror_p  = { gm_id = 21.7, l_um = 0.5 }
pair      = { gm_id = 25.9, l_um = 0.26 }
cascode_n = { gm_id = 19.8, l_um = 0.26 }
source_p  = { gm_id = 12.5, l_um = 2 }
cascode_p = { gm_id = 17  , l_um = 0.26 }
float_n   = { gm_id = 24  , l_um = 0.26 }
float_p   = { gm_id = 24  , l_um = 0.26 }
out_n     = { gm_id = 16  , l_um = 0.18 }
out_p     = { gm_id = 13  , l_um = 0.18 }
shift_n   = { gm_id = 28.5, l_um = 1 }
shift_p   = { gm_id = 5   , l_um = 1 }
