line: VREF with the block's own clock at VDD 1.62, 1.8 and 1.98 V
* the chopped A1 leaves a residual offset that follows f_chop, and hv_clock's rate follows the supply,
* so the line figure is read with the clock running. At each supply the block starts from its
* operating point with the clock held (ENN high holds P1 high, A1 in phase 1), the clock is released
* at 0.5 us, and VREF is averaged over 15 to 30 us, when the chopped loop has settled
.include dut.inc
.include nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
xclock cki ennk p1 p2 vdd 0 hv_clock
bennk ennk 0 v = time < 0.5u ? v(vdd) : v(enn)
vsup vdd_s 0 dc {vdd}
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(p1) i(vreplica) v(sd1) v(xdut.vr05)
foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  reset
  tran 0.2u 30u
  let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
  let tap = v(xdut.vr05)
  let p1 = v(p1)
  wrdata line_{$supply}.dat v(vdd) v(vref) id1 tap p1
end
.endc
