# TAP (one site, ties NWell and substrate) at the start of every row and at most
# tech/template.yaml taps.distance apart (LU.a/LU.b 20 um).
tapcell -distance 20.0 -tapcell_master TAP
