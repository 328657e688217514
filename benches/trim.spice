* TRIM SEARCH
* Successive approximation on the phase of y at 318 kHz: a leading phase means f0 is high, so the trial
* bit is dropped. The start-up search nulls y too, because the comparator fires one follower delay after
* the tone's crossing. The nearer of the two codes around the sign change is kept. A search that ends at
* an end code without a sign change stops the run. Each analysis opens a new plot, so the search keeps its
* state in variables, not vectors.
.control
set num_threads=1
set trim = 0
set step = 64
while $step ge 1
  let trial = $trim + $step
  set trial = "$&trial"
  alterparam code = $trial
  reset
  ac lin 1 318k 318k
  let lead = ph(v(xcore.y)/v(v3))
  if lead le 0
    set trim = $trial
  end
  let half = floor($step / 2)
  set step = "$&half"
end

alterparam code = $trim
reset
ac lin 1 318k 318k
let lead = ph(v(xcore.y)/v(v3))
set lead_low = "$&lead"
if $trim lt 127
  let above = $trim + 1
  set above = "$&above"
  alterparam code = $above
  reset
  ac lin 1 318k 318k
  let lead = ph(v(xcore.y)/v(v3))
  if $lead_low gt 0
    echo Error: the trim search ended at code 0 with the output still leading
  else
    if lead lt abs($lead_low)
      set trim = $above
    end
  end
else
  echo Error: the trim search ended at code 127 with the output still lagging
end

alterparam code = $trim
reset
op
* The guard is there for the second DC state, where the hold carries hundreds of uA. Mismatch alone
* moves the hold current by a few tenths of a uA.
let hold_y = abs(v(xcore.y) - v(xcore.hold_y)) / 1k
let hold_zn1 = abs(v(xcore.zn1) - v(xcore.hold_zn1)) / 1k
if hold_y gt 20u or hold_zn1 gt 20u
  echo Error: the operating point hold carries $&hold_y A at y and $&hold_zn1 A at zn1
end
echo trim_code = $trim
.endc
