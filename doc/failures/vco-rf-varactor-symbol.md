# Varactor lost rfmode in the netlist

The format line of the kit symbol sg13_lv_nmos.sym has no rfmode, so rfmode=1 set on an instance of it never reaches the netlist and the varactor would be simulated with the plain model.
The varactors now use sg13_lv_rf_nmos.sym with model=sg13_lv_nmos and rfmode=1. Its format passes rfmode, and the netlist shows `sg13_lv_nmos ... rfmode=1` on every varactor in colpitts_cell and bank_ring.
