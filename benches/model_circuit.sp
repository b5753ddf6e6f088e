model circuit: VREF and IBIAS over -40 to 85 C at code 100, for the model's comparison
* drives first: their default parameters give way to the header's, which ngspice reads last
.include @ROOT@/benches/drives.inc
.include @ROOT@/benches/phases.inc
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/halfvolt.spice
.include @ROOT@/benches/nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vreplica) i(vload) v(vdd) v(sd1) v(xdut.vr05)
let count = 26
let temperatures = vector(count)
let levels = vector(count)
let currents = vector(count)
let taps = vector(count)
let loads = vector(count)
let k = 0
let j = 0
let t = 0
let off = 0

tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point. The sweep runs from hot
* to cold with 1 Tohm from every node to ground; at ss_cold a step still failed every method now
* and then and fell to the zero state, so such a point is solved again by a power-up
reset
option rshunt=1e12
dc temp 85 -40 -5
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
while k < count
  let j = count - 1 - k
  let const.temperatures[k] = -40 + 5 * k
  let const.levels[k] = v(vref)[j]
  let const.currents[k] = id1[j]
  let const.taps[k] = v(xdut.vr05)[j]
  let const.loads[k] = i(vload)[j]
  let k = k + 1
end

let k = 0
while k < count
  let off = abs(const.taps[k] - 0.5) - 0.05
  if const.currents[k] < 0.5e-6
    let off = 1
  end
  if off > 0
    reset
    let t = const.temperatures[k]
    option temp = $&t
    tran 0.2u 150u uic
    meas tran vref_end avg v(vref) from=140u to=150u
    let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
    meas tran id1_end avg id1 from=140u to=150u
    meas tran tap_end avg v(xdut.vr05) from=140u to=150u
    meas tran load_end avg i(vload) from=140u to=150u
    let const.levels[k] = vref_end
    let const.currents[k] = id1_end
    let const.taps[k] = tap_end
    let const.loads[k] = load_end
  end
  let k = k + 1
end

setplot new
let temperature = const.temperatures
let vref = const.levels
let id1 = const.currents
let tap = const.taps
let ibias = const.loads
set wr_singlescale
set wr_vecnames
wrdata @OUT@ vref id1 tap ibias
.endc
.end
