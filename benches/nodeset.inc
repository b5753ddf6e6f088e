* starting point of .dc, .ac and .noise, near the powered-up state at every corner
.nodeset v(vref)={0.5 + 0.4 * vsel} v(xdut.pg)={vdd-1.25} v(xdut.cg)={vdd-1.2} v(xdut.bg)={vdd-1.09}
.nodeset v(xdut.xopen.a)=0.7 v(xdut.xopen.vr05)=0.5 v(xdut.xopen.vr09)=0.9
