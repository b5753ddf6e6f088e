drift: box method over -40 to 85 C at the flattest trim codes, every point solved afresh in both chopper phases
.include dut.inc
.include phases.inc
.include nodeset.inc

* screen=1 sweeps the whole range only at the three codes flattest at -40, 25 and 85 C; screen=0
* sweeps every code, for the trim procedure and the plots
.param screen=1
vscreen screen 0 {screen}
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vreplica) v(vdd) v(sd1) v(xdut.vr05) v(screen)
set wr_singlescale
set wr_vecnames

* grid and results, made before the first analysis so that they live in the const plot
let count = 26
let points = 8 * count
let temperatures = vector(points)
let codes = vector(points)
let levels = vector(points)
let currents = vector(points)
let taps = vector(points)
let started = vector(points) * 0
let flags = vector(points) * 0
let wanted = vector(8) * 0 + 1
let ends = vector(count) * 0
let ends[0] = 1
let ends[13] = 1
let ends[25] = 1
let confirm_temperatures = vector(24)
let confirm_codes = vector(24)
let confirm_levels = vector(24)
let confirm_currents = vector(24)
let confirm_taps = vector(24)
let confirmed = 0
let boxes = vector(8)
let tried = vector(8) * 0

* scalars too, since a vector made after an analysis lives in that analysis's plot
let working = 0
let index = 0
let code_index = 0
let k = 0
let t = 0
let off = 0
let high = 0
let low = 0
let value = 0
let best = 0
let bestbox = 0
let agree = 0
let searching = 1
let row = 0
let level_sum = 0
let current_least = 0
let tap_sum = 0
let point_current = 0
let screening = 1
let stage = 1
let picked = 0
let take = 0

* grid of codes and temperatures
while code_index < 8
  let k = 0
  while k < count
    let temperatures[code_index * count + k] = -40 + 5 * k
    let codes[code_index * count + k] = code_index
    let k = k + 1
  end
  let code_index = code_index + 1
end
let code_index = 0

* the power-up level at code 100, against which a point is judged outside the working state
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u
let working = vref_powerup_v
let screening = vecmax(v(screen))

* each point an operating point of its own: after ngspice's transient fallback a .dc sweep left
* every later point up to 0.7 mV off, while a separate op starts again from the node sets
* first every code at -40, 25 and 85 C, then the whole range at the three flattest codes; without
* screening the first stage takes every point
let stage = 1
while stage < 3
  if stage > 1
    if screening > 0.5
      let code_index = 0
      while code_index < 8
        let high = -1e9
        let low = 1e9
        let k = 0
        while k < count
          if flags[code_index * count + k] > 0.5
            let value = levels[code_index * count + k]
            if value > high
              let high = value
            end
            if value < low
              let low = value
            end
          end
          let k = k + 1
        end
        let boxes[code_index] = (high - low) / levels[code_index * count + 13]
        let wanted[code_index] = 0
        let code_index = code_index + 1
      end
      let picked = 0
      while picked < 3
        let best = -1
        let bestbox = 1e9
        let code_index = 0
        while code_index < 8
          if wanted[code_index] < 0.5
            if boxes[code_index] < bestbox
              let bestbox = boxes[code_index]
              let best = code_index
            end
          end
          let code_index = code_index + 1
        end
        let wanted[best] = 1
        let picked = picked + 1
      end
    else
      let wanted = vector(8) * 0
    end
  end

  let code_index = 0
  while code_index < 8
    if wanted[code_index] > 0.5
      alterparam code = $&code_index
      reset
      let k = 0
      while k < count
        let index = code_index * count + k
        let take = 1 - flags[index]
        if stage < 2
          if screening > 0.5
            let take = ends[k]
          end
        end
        if take > 0.5
          let t = -40 + 5 * k
          option temp = $&t

          * the chopper's two phases in one sweep, averaged as the clock averages them
          dc vphase 1 2 1
          let level_sum = v(vref)[0] + v(vref)[1]
          let point_current = (v(vdd) - v(sd1)) * (-i(vreplica))
          let current_least = vecmin(point_current)
          let tap_sum = v(xdut.vr05)[0] + v(xdut.vr05)[1]
          let levels[index] = level_sum / 2
          let currents[index] = current_least
          let taps[index] = tap_sum / 2
          let off = abs(levels[index] - working) - 0.1 * working
          if currents[index] < 0.5e-6
            let off = 1
          end

          * a point that left the working state is solved again by power-ups
          if off > 0
            let level_sum = 0
            let current_least = 1
            let tap_sum = 0
            foreach state 1 2
              reset
              option temp = $&t
              alter vphase dc = $state
              tran 0.2u 150u uic
              meas tran vref_end avg v(vref) from=140u to=150u
              let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
              meas tran id1_end avg id1 from=140u to=150u
              meas tran tap_end avg v(xdut.vr05) from=140u to=150u
              let level_sum = level_sum + vref_end
              if id1_end < current_least
                let current_least = id1_end
              end
              let tap_sum = tap_sum + tap_end
            end
            let levels[index] = level_sum / 2
            let currents[index] = current_least
            let taps[index] = tap_sum / 2
            let started[index] = 1
          end
          let flags[index] = 1
        end
        let k = k + 1
      end
    end
    let code_index = code_index + 1
  end
  let stage = stage + 1
end

* box of each code swept over the whole range; the others never reach the confirmation
let code_index = 0
while code_index < 8
  let boxes[code_index] = 1e9
  let tried[code_index] = 1
  let value = 0
  let k = 0
  while k < count
    let value = value + flags[code_index * count + k]
    let k = k + 1
  end
  if value > count - 0.5
    let tried[code_index] = 0
    let high = levels[code_index * count]
    let low = high
    let k = 1
    while k < count
      let value = levels[code_index * count + k]
      if value > high
        let high = value
      end
      if value < low
        let low = value
      end
      let k = k + 1
    end
    let boxes[code_index] = (high - low) / levels[code_index * count + 13]
  end
  let code_index = code_index + 1
end

* the flattest code left, confirmed by power-ups at -40, 25 and 85 C; one that disagrees with its
* points by more than 0.1 mV is set aside for the next, and one that does not start ends the search
while searching > 0
  let best = -1
  let bestbox = 1e9
  let code_index = 0
  while code_index < 8
    if tried[code_index] < 0.5
      if boxes[code_index] < bestbox
        let bestbox = boxes[code_index]
        let best = code_index
      end
    end
    let code_index = code_index + 1
  end
  if best < 0
    let searching = 0
  else
    let tried[best] = 1
    alterparam code = $&best
    let agree = 1
    foreach temperature -40 25 85
      let t = $temperature
      let level_sum = 0
      let current_least = 1
      let tap_sum = 0
      foreach state 1 2
        reset
        option temp = $temperature
        alter vphase dc = $state
        tran 0.2u 150u uic
        meas tran vref_end avg v(vref) from=140u to=150u
        let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
        meas tran id1_end avg id1 from=140u to=150u
        meas tran tap_end avg v(xdut.vr05) from=140u to=150u
        let level_sum = level_sum + vref_end
        if id1_end < current_least
          let current_least = id1_end
        end
        let tap_sum = tap_sum + tap_end
      end
      let vref_end = level_sum / 2
      let id1_end = current_least
      let tap_end = tap_sum / 2
      let confirm_temperatures[confirmed] = t
      let confirm_codes[confirmed] = best
      let confirm_levels[confirmed] = vref_end
      let confirm_currents[confirmed] = id1_end
      let confirm_taps[confirmed] = tap_end
      let confirmed = confirmed + 1
      if abs(vref_end - levels[best * count + (t + 40) / 5]) > 1e-4
        let agree = 0
      end
      if abs(vref_end - working) > 0.1 * working
        let searching = 0
      end
      if id1_end < 0.5e-6
        let searching = 0
      end
    end
    if agree > 0
      let searching = 0
    end
  end
end

setplot new
let temperature = const.temperatures
let code = const.codes
let vref = const.levels
let id1 = const.currents
let tap = const.taps
let powerup = const.started
let solved = const.flags
wrdata drift.dat code vref id1 tap powerup solved

setplot new
let temperature = vector(confirmed)
let code = vector(confirmed)
let vref = vector(confirmed)
let id1 = vector(confirmed)
let tap = vector(confirmed)
let row = 0
while row < confirmed
  let temperature[row] = const.confirm_temperatures[row]
  let code[row] = const.confirm_codes[row]
  let vref[row] = const.confirm_levels[row]
  let id1[row] = const.confirm_currents[row]
  let tap[row] = const.confirm_taps[row]
  let row = row + 1
end
wrdata drift_confirm.dat code vref id1 tap
.endc
