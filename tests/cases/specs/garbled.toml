# ------------------------------------------------------------------------------
# garbled.toml: specification file that is not valid TOML
# ------------------------------------------------------------------------------
variant = "cs1p0"
limits  = "signoff/sca_channel.limits.toml"
cells   = 16

[cs
value_pf = 1.0
