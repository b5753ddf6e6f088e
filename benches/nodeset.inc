* starting point of .dc, .ac and .noise, near the powered-up state at every corner
.nodeset v(vref)={0.5 + 0.4 * vsel} v(pg)={vdd-1.25} v(cg)={vdd-1.2} v(bg)={vdd-1.09}
.nodeset v(xdut.a)=0.7 v(xdut.vr05)=0.5 v(xdut.vr09)=0.9
