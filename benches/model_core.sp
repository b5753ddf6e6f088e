model core: D1 and the D2 array at the core current, R1 at each tap, R2 and the string
.include @HEADER@
.include @ROOT@/cells/hv_diodes.spice
.include @ROOT@/cells/hv_resistors.spice

* core current in uA, set by the control loop
vcurrent ip 0 1.5

xdiodes a e2 0 hv_diodes
xresistors t0 t1 t2 t3 t4 t5 t6 t7 e2 r2t vr05 vr09 0 hv_resistors
bd1 0 a i = v(ip) * 1u
bd2 0 t0 i = v(ip) * 1u

* R2 at D1's voltage, the string fed at its top as the copies feed it, about 0.5 V at the tap
er2 r2x 0 a 0 1
vr2 r2x r2t 0
istring 0 vr09 3.3u

.control
set num_threads=1
echo "temperature ip vbe dvbe vt0 r1_0 r1_1 r1_2 r1_3 r1_4 r1_5 r1_6 r1_7 r2 r34 r5" > @OUT@
let temperature = -40
while temperature <= 85
  set temperature = "$&temperature"
  option temp = $temperature

  * the core current that R1 at code 100 sets, ip = dvbe(ip) / r1, a fixed point that moves little
  set current = 1.5
  foreach pass 1 2 3 4
    alter vcurrent = $current
    op
    let next = $current * (v(a) - v(e2)) / (v(t4) - v(e2))
    set current = "$&next"
  end
  alter vcurrent = $current
  op

  let amps = $current * 1u
  let vbe = v(a)
  let dvbe = v(a) - v(e2)
  let vt0 = v(t0)
  let r1_0 = (v(t0) - v(e2)) / amps
  let r1_1 = (v(t1) - v(e2)) / amps
  let r1_2 = (v(t2) - v(e2)) / amps
  let r1_3 = (v(t3) - v(e2)) / amps
  let r1_4 = (v(t4) - v(e2)) / amps
  let r1_5 = (v(t5) - v(e2)) / amps
  let r1_6 = (v(t6) - v(e2)) / amps
  let r1_7 = (v(t7) - v(e2)) / amps
  let r2 = v(a) / i(vr2)
  let r34 = v(vr05) / 3.3u
  let r5 = (v(vr09) - v(vr05)) / 3.3u
  echo "$temperature $&amps $&vbe $&dvbe $&vt0 $&r1_0 $&r1_1 $&r1_2 $&r1_3 $&r1_4 $&r1_5 $&r1_6 $&r1_7 $&r2 $&r34 $&r5" >> @OUT@
  let temperature = $temperature + 5
end
.endc
.end
