kvco: average varactor gain over 0.2 to 1.6 V at bank code 16, full-scale and calibrated tail
.include ../spice/coil.spice
.include ../spice/slitank.spice
.include ../spice/slitank_latch_load.spice
.include fixture.spice

.param ramp=0 b0=0 b1=0 b2=0 b3=0 b4=1 t0=1 t1=1 t2=1 t3=1
.param kick=20m tkick=0.2n

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)

foreach rng 1 0
  alterparam rng=$rng
  set range = b
  if $rng = 1
    set range = a
  end
  alterparam t0=1
  alterparam t1=1
  alterparam t2=1
  alterparam t3=1

  * full-scale tail
  alterparam vt=0.2
  reset
  tran 2p 15n 0 2p
  wrdata kvco_{$range}_low.txt v(tankp) v(tankn)
  meas tran top max v(tankp) from=10n to=15n
  meas tran bottom min v(tankp) from=10n to=15n
  let swing_low = (top - bottom)/2
  set swing_low = "$&swing_low"
  alterparam vt=1.6
  reset
  tran 2p 15n 0 2p
  wrdata kvco_{$range}_high.txt v(tankp) v(tankn)
  meas tran top max v(tankp) from=10n to=15n
  meas tran bottom min v(tankp) from=10n to=15n

  * calibrated tail: the code that brings the swing to 0.525 V, linear in the tail current
  let swing_full = ((top - bottom)/2 + $swing_low)/2
  let code = floor(15*0.525/swing_full + 0.5)
  if code > 15
    let code = 15
  end
  if code < 1
    let code = 1
  end
  * up to two corrections from runs at mid tune
  repeat 2
    let bit3 = floor(code/8)
    let bit2 = floor((code - 8*bit3)/4)
    let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
    let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
    set code = "$&code"
    set bit3 = "$&bit3"
    set bit2 = "$&bit2"
    set bit1 = "$&bit1"
    set bit0 = "$&bit0"
    alterparam t3=$bit3
    alterparam t2=$bit2
    alterparam t1=$bit1
    alterparam t0=$bit0
    alterparam vt=0.9
    reset
    tran 2p 15n 0 2p
    meas tran top max v(tankp) from=10n to=15n
    meas tran bottom min v(tankp) from=10n to=15n
    let code = floor($code*0.525/((top - bottom)/2) + 0.5)
    if code > 15
      let code = 15
    end
    if code < 1
      let code = 1
    end
    if code = $code
      break
    end
  end
  let cal_code = $code
  print cal_code

  alterparam vt=0.2
  reset
  tran 2p 15n 0 2p
  wrdata kvco_{$range}_low_cal.txt v(tankp) v(tankn)
  meas tran top max v(tankp) from=10n to=15n
  meas tran bottom min v(tankp) from=10n to=15n
  let cal_swing_v = (top - bottom)/2
  print cal_swing_v
  alterparam vt=1.6
  reset
  tran 2p 15n 0 2p
  wrdata kvco_{$range}_high_cal.txt v(tankp) v(tankn)
  meas tran top max v(tankp) from=10n to=15n
  meas tran bottom min v(tankp) from=10n to=15n
  let cal_swing_v = (top - bottom)/2
  print cal_swing_v
end
.endc
.end
