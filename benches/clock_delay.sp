lumquad comparator clock delay against the follower and firing delays
.include ../spice/lumquad_core.spice
.include receiver.spice
.include filter_held.spice
.include static_code.spice
.param vdig=1.8 code=30 f_tone=318k tone_amplitude=0 tone_ac=1 supply_ac=0 t_reset=1u
.include trim.spice

* DELAY CELL ON ITS OWN
* A bias copy, the calibration bench's clock driver and the comparator as load. The cell has a supply of
* its own so that its current can be read.
vcell cell_supply 0 {vdd}
xcell_bias vdd 0 cell_iref cell_vbn cell_vbnc cell_vbp cell_vbpc cell_vbn_unit bias_mirror
icell_reference vdd cell_iref 5u
vcell_clock cell_clock_source 0 pulse(0 {vdig} 0.5u 100p 100p {0.5/f_tone} {1/f_tone})
xcell_driver cell_clock_source 0 0 vdig vdig cell_clk sky130_fd_sc_hd__clkbuf_1
xcell cell_supply 0 vdig cell_clk cell_clk_delayed cell_vbn clock_delay
cw_cell_clk cell_clk_delayed 0 5f
xcell_load vdd 0 vcm vcm cell_clk_delayed cell_q strongarm

* FOLLOWER DELAY
* Mean lag of bp behind y and of bpn behind 2 vcm - y at the trimmed code.
.control
set num_threads=1
reset
ac lin 1 318k 318k
let lag_p = -ph(v(bp)/v(xcore.y))
let lag_n = -ph(v(bpn)/(2*v(vcm) - v(xcore.y)))
let follower = (lag_p + lag_n) / 2 / (2*pi*318k) * 1e9
let xp = lag_p / (2*pi*318k) * 1e9
let xn = lag_n / (2*pi*318k) * 1e9
echo follower_delay_ns = $&follower
echo xp_delay_ns = $&xp
echo xn_delay_ns = $&xn

* FIRING DELAY
* The search locks where the comparator, fired this long after the tone's crossing, sees bp - bpn cross
* zero at bp's own peak. It exceeds the follower delay because y's phase zero lies a little above bp's
* peak. A failed meas keeps the value set before it, so each result starts out of range and is checked.
set ready = 1
ac lin 1601 238k 398k
let response = mag(v(bp)/v(v3))
let lag = -ph((v(bp) - v(bpn))/v(v3))
let peak_frequency = -1
let firing = -1000
let lag_trim = -1000
meas ac peak_frequency max_at response
meas ac lag_trim find lag at=318k
if peak_frequency > 0
  meas ac firing find lag at=$&peak_frequency
end
if firing < -100 or lag_trim < -100
  echo Error: the firing delay was not measured
  set ready = 0
else
  let firing_ns = firing / (2*pi*peak_frequency) * 1e9
  let peak_khz = peak_frequency / 1e3
  echo peak_khz = $&peak_khz
  echo firing_delay_ns = $&firing_ns
  set firing = "$&firing_ns"
  set lag_trim = "$&lag_trim"
end

* ONE CODE STEP
* The change of firing delay that moves the lock by one code, between the trimmed code and its neighbour.
if $trim lt 127
  let neighbour = $trim + 1
else
  let neighbour = $trim - 1
end
set neighbour = "$&neighbour"
alterparam code = $neighbour
reset
ac lin 1 318k 318k
if $ready
  let lag_neighbour = -ph((v(bp) - v(bpn))/v(v3))
  let step = ($lag_trim - lag_neighbour) / ($neighbour - $trim) / (2*pi*318k) * 1e9
  echo lsb_delay_ns = $&step
  set lsb = "$&step"
end
alterparam code = $trim
reset

* CELL DELAY
* Taken on the second rising edge, which starts from a ramp reset by the previous falling edge.
save v(vdig) v(cell_clk) v(cell_clk_delayed) i(vcell)
tran 0.1n 4u 0 1n
let logic_supply = -1
let clock_in = -1
let clock_out = -1
let reset_in = -1
let reset_out = -1
let cell_current = 1
meas tran logic_supply find v(vdig) at=0.4u
let half = logic_supply / 2
meas tran clock_in when v(cell_clk)=$&half rise=2
meas tran clock_out when v(cell_clk_delayed)=$&half rise=2
meas tran reset_in when v(cell_clk)=$&half fall=1
meas tran reset_out when v(cell_clk_delayed)=$&half fall=1
meas tran cell_current avg i(vcell) from=0.5u to=3.64u
if logic_supply < 0 or clock_in < 0 or clock_out < 0 or reset_in < 0 or reset_out < 0 or cell_current > 0
  echo Error: a measure of the delay cell did not run
else
  let delay = (clock_out - clock_in) * 1e9
  let reset_delay = (reset_out - reset_in) * 1e9
  let supply = -cell_current * 1e6
  echo clock_delay_ns = $&delay
  echo reset_delay_ns = $&reset_delay
  echo cell_supply_ua = $&supply
  if $ready
    let error = delay - $firing
    let error_lsb = error / $lsb
    echo delay_error_ns = $&error
    echo delay_error_lsb = $&error_lsb
  end
end
.endc
.end
