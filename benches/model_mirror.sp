model mirror: the copies' ratios over temperature, each gate swept through its working point
.include @HEADER@
.include @ROOT@/cells/hv_mirror.spice
.include @CORE@

vsupply vdd 0 {vdd}
vgate gate 0 {vdd - 1.2}

* drains at the core's voltages, from the core run's fit
.func poly(c0, c1, c2, c3) {c0 + (temper - 27) * (c1 + (temper - 27) * (c2 + (temper - 27) * c3))}
bva va 0 v = poly(va_0, va_1, va_2, va_3)
bvt0 vt0 0 v = poly(vt0_0, vt0_1, vt0_2, vt0_3)
vtop top 0 0.9
vside side 0 0.7

* PTAT units on the swept gate, CTAT units off
xptat gate vdd ap t0p topp r2tp side side side side side sd1p side vdd 0 hv_mirror
vap ap va 0
vt0p t0p vt0 0
vtopp topp top 0
vr2tp r2tp va 0

* CTAT units on the swept gate, PTAT units off
xctat vdd gate ac t0c topc r2tc side side side side side sd1c side vdd 0 hv_mirror
vac ac va 0
vt0c t0c vt0 0
vtopc topc top 0
vr2tc r2tc va 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let low = @VDD@ - 1.6
let high = @VDD@ - 0.8
dc vgate $&low $&high 2m temp -40 85 5
wrdata @OUT@ i(vap) i(vt0p) i(vtopp) i(vr2tc) i(vtopc)
alter vsupply = @VDD@ + 0.1
let low = @VDD@ - 1.5
let high = @VDD@ - 0.7
dc vgate $&low $&high 2m temp -40 85 5
wrdata @LINE@ i(vap) i(vt0p) i(vtopp) i(vr2tc) i(vtopc)
.endc
.end
