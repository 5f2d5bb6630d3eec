# ------------------------------------------------------------------------------
# garbled.toml: sizes file that is not valid TOML
# ------------------------------------------------------------------------------
[cs]
units   = 8
unit_um = 9.1

[s1.nmos
w_finger_um = 4.0
fingers     = 6,
l_um        = 0.13 um
