drift: box method over -40 to 85 C at each trim code
.include dut.inc
.include nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias halfvolt
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
save v(vref) i(vreplica) v(vdd) v(xdut.sd1)
set wr_singlescale
set wr_vecnames
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
* every code at each temperature, from code 4 round to code 3: ngspice solves each point afresh,
* and code 4 comes first because the node sets describe it
dc vcode 4 11 1 temp -40 85 5
let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
wrdata drift.dat v(vref) id1

* flattest code by its box over the 25 C value, as the analysis takes it
let sweep = v(vref)
let bestcode = 4
let bestbox = 1
let step = 0
while step < 8
  let high = 0
  let low = 10
  let index = step
  while index < length(sweep)
    if sweep[index] > high
      let high = sweep[index]
    end
    if sweep[index] < low
      let low = sweep[index]
    end
    let index = index + 8
  end
  let box = (high - low) / sweep[13 * 8 + step]
  if box < bestbox
    let bestbox = box
    let bestcode = step + 4 - 8 * floor((step + 4) / 8)
  end
  let step = step + 1
end
set best = "$&bestcode"

* that code confirmed by power-up at both ends of the range
echo "temperature code vref id1" > drift_confirm.dat
alter vcode $best
foreach temperature -40 85
  option temp = $temperature
  tran 0.2u 150u uic
  meas tran vref_end avg v(vref) from=140u to=150u
  let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
  meas tran id1_end avg id1 from=140u to=150u
  echo "$temperature $best $&vref_end $&id1_end" >> drift_confirm.dat
end
.endc
