# Port capacitance of one bit tile (dck_cell with ignore_pd), fF, from its extraction at tt
# (benches/ports.sp, `signoff sim signoff/ocotillo.toml ports --corner tt`, 2026-12-22).
# The cells that the critical netlists leave out are kit MIM capacitors of this size.
# BL and SL are the larger of their two stored states and suit the timing benches; sl_mean is
# the mean of SL's two states, the load of random words for the power bench.
array set port_ff {
    wl       7.44
    bl       6.24
    sl       5.30
    sl_mean  3.72
    ml       6.52
}
