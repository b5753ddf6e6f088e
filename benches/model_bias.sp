model bias: IBIAS against the top of R_B over temperature, with the core's PTAT share
.include @HEADER@
.include @ROOT@/cells/hv_ibias.spice
.include @CORE@

vsupply vdd 0 {vdd}
vgate bg 0 {vdd - 1.1}

.func poly(c0, c1, c2, c3) {c0 + (temper - 27) * (c1 + (temper - 27) * (c2 + (temper - 27) * c3))}
bshare 0 share i = poly(ip_0, ip_1, ip_2, ip_3)
xbias rb bg share ibias vdd 0 hv_ibias
vibias ibias load 0
vload load 0 0.75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let low = @VDD@ - 1.5
let high = @VDD@ - 0.6
dc vgate $&low $&high 2m temp -40 85 5
wrdata @OUT@ v(rb) i(vibias)
.endc
.end
