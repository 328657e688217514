lumquad tail DAC current and OTA gm against code
.include ../spice/ota.spice
.include ../spice/tail_dac.spice
.include ../spice/bias_mirror.spice
.param vdig=1.8 swing=0.02

* BIAS AND SUPPLIES
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
ireference vdd iref 5u
rreference vdd iref 10meg
xbias vdd 0 iref vbn vbnc vbp vbpc vbn_unit bias_mirror

* OTA AND DAC
* Inputs and output sit at vcm, as y, zn1 and bp do in the filter. The tail meter reads the DAC's current.
* The sine is the differential swing that a 40 mVpp tone puts across the OTA at f0 with Q = 1.
vplus inp 0 dc 0.9 ac 0.5 sin(0.9 {swing/2} 318k)
vminus inn 0 dc 0.9 ac -0.5 sin(0.9 {-swing/2} 318k)
xota vdd 0 inp inn out ota_tail ota
vmeter_tail ota_tail tail 0
vmeter_out out 0 0.9
xdac 0 tail vbn vbn_unit code0 code1 code2 code3 code4 code5 code6 tail_dac
cw_tail tail 0 10f

* CODE BITS
* Driven from 1 kOhm as from a held register, and set by alter, because a reset after alterparam re-reads
* the whole deck.
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
rbit0 bit0 code0 1k
rbit1 bit1 code1 1k
rbit2 bit2 code2 1k
rbit3 bit3 code3 1k
rbit4 bit4 code4 1k
rbit5 bit5 code5 1k
rbit6 bit6 code6 1k

* TAIL CURRENT AND GM
* Code 0 and each single bit give the base and the bit currents, and span is the top code's current over
* code 0's. The midscale DNL is the step from code 63 to 64 against the mean step, in LSB. The search
* needs it above -1 to see a monotonic DAC. gm is read at 318 kHz on codes spread over the range, with its
* phase as a lag in ns. The output current counts into the meter, and input_pf is the capacitance that
* each OTA input adds to its node.
* On four of those codes gm_swing is the fundamental of the output current over that of the input in a
* transient at the sine's swing, read on the second of two periods, 200 points a period.
.control
set num_threads=1
op
let logic = v(vdig)
set logic = "$&logic"
set reading = 0
foreach trial 0 1 2 4 8 16 32 63 64 127 0 3 6 10 15 22 30 40 52 66 82 100 127
  let level = (floor($trial / 1) - 2 * floor($trial / 2)) * $logic
  alter vbit0 dc = $&level
  let level = (floor($trial / 2) - 2 * floor($trial / 4)) * $logic
  alter vbit1 dc = $&level
  let level = (floor($trial / 4) - 2 * floor($trial / 8)) * $logic
  alter vbit2 dc = $&level
  let level = (floor($trial / 8) - 2 * floor($trial / 16)) * $logic
  alter vbit3 dc = $&level
  let level = (floor($trial / 16) - 2 * floor($trial / 32)) * $logic
  alter vbit4 dc = $&level
  let level = (floor($trial / 32) - 2 * floor($trial / 64)) * $logic
  alter vbit5 dc = $&level
  let level = (floor($trial / 64) - 2 * floor($trial / 128)) * $logic
  alter vbit6 dc = $&level
  if $reading eq 0
    op
    let tail_ua = i(vmeter_tail) * 1e6
    echo tail_{$trial}_ua = $&tail_ua
    if $trial eq 0
      set base = "$&tail_ua"
    end
    if $trial eq 63
      set below_mid = "$&tail_ua"
    end
    if $trial eq 64
      set mid = "$&tail_ua"
    end
    if $trial eq 127
      let span = tail_ua / $base
      echo span = $&span
      let lsb = (tail_ua - $base) / 127
      let dnl_mid = ($mid - $below_mid) / lsb - 1
      echo dnl_mid_lsb = $&dnl_mid
      set reading = 1
    end
  else
    ac lin 1 318k 318k
    let gm = i(vmeter_out)
    let gm_us = mag(gm) * 1e6
    let lag_ns = -ph(gm) / (2 * pi * 318k) * 1e9
    echo gm_{$trial}_us = $&gm_us
    echo gm_lag_{$trial}_ns = $&lag_ns
    let swing_code = ($trial eq 10) or ($trial eq 22) or ($trial eq 40) or ($trial eq 66)
    if swing_code
      tran 15.7233n 6.28931u 0 15.7233n
      linearize
      let last = length(time) - 2
      let first = last - 199
      let phase = 2 * pi * 318k * time[first,last]
      let current = i(vmeter_out)[first,last]
      let input = v(inp)[first,last] - v(inn)[first,last]
      let current_fundamental = mean(current * sin(phase)) ^ 2 + mean(current * cos(phase)) ^ 2
      let input_fundamental = mean(input * sin(phase)) ^ 2 + mean(input * cos(phase)) ^ 2
      let gm_swing_us = sqrt(current_fundamental / input_fundamental) * 1e6
      let swing_mv = 2 * sqrt(input_fundamental) * 1e3
      echo gm_swing_{$trial}_us = $&gm_swing_us
      set swing = "$&swing_mv"
    end
  end
end
echo swing_mv = $swing
ac lin 1 318k 318k
let input_pf = imag(-i(vplus)) / 0.5 / (2 * pi * 318k) * 1e12
echo input_pf = $&input_pf
.endc
.end
