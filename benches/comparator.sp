lumquad comparator input offset
.include ../spice/strongarm.spice
.param vdig=1.8 difference=0

* SUPPLIES AND INPUTS
* The inputs sit at vcm, where bp and bpn rest, split by the trial difference.
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
vplus inp 0 {0.9 + difference/2}
vminus inn 0 {0.9 - difference/2}

* CLOCK
* One rising edge through a kit clock buffer, as the core drives it.
vclock clock_source 0 pulse(0 {vdig} 5n 100p 100p 20n 40n)
xclock_buffer clock_source 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_1
xcomparator vdd 0 inp inn clk q strongarm
cq q 0 5f

* OFFSET SEARCH
* Bisection on the input difference, one evaluation from reset for each trial. q rises when inp wins,
* so the offset is the difference at which the decision changes.
.control
set num_threads=1
save v(q) v(vdig)
set low = -0.02
set high = 0.02
let trials = 0
while trials lt 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam difference = $middle
  reset
  tran 20p 20n
  meas tran decision find v(q) at=19n
  meas tran logic find v(vdig) at=19n
  if decision gt logic / 2
    set high = $middle
  else
    set low = $middle
  end
  let trials = trials + 1
end
let offset = ($low + $high) / 2 * 1e3
let span = ($high - $low) * 1e3
if span gt 0.01
  echo Error: the bisection did not close
end
echo vos_mv = $&offset
.endc
.end
