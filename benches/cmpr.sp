cmpr comparator trips, hysteresis and delay
* ------------------------------------------------------------------- cmpr.sp
* Comparator trips, hysteresis and delay at four hold levels
* ---------------------------------------------------------------------------

* The rising trip is HOLD less IN where CMP rises as IN falls, the falling
* trip is HOLD less IN where CMP falls as IN rises, and the hysteresis is
* their difference. The trips come from DC sweeps of that difference, each
* started outside the hysteresis band so that the latch state is unique.
* The delay runs from the middle of a 10 ns input step, to 10 mV past the
* trip just measured, to CMP at half the supply.

.include benches/cmprfixture.spice

.option method=gear reltol=1e-4

.control
set num_threads=1

* ---------------------------------------------------------------- trips
* One comparator is swept at a time. When several latches sit inside their
* hysteresis band, the Newton step that flips one can flip the others.
foreach k 1 2 3 4
  dc vdiff$k -0.01 0.055 0.25m
  let half_v = v(vdd)[0]/2
  set half = "$&half_v"
  let diff = v(hold$k) - v(in$k)
  meas dc rise_v find diff when v(cmp$k)=$half rise=1
  alterparam rise$k = $&rise_v
  let rise_mv = rise_v*1e3
  set rise$k = "$&rise_mv"
  dc vdiff$k 0.055 -0.01 -0.25m
  let diff = v(hold$k) - v(in$k)
  meas dc fall_v find diff when v(cmp$k)=$half fall=1
  alterparam fall$k = $&fall_v
  let fall_mv = fall_v*1e3
  set fall$k = "$&fall_mv"
end
echo "trip_mv = $rise1"
echo "trip_mv = $fall1"
echo "trip_mv = $rise2"
echo "trip_mv = $fall2"
echo "trip_mv = $rise3"
echo "trip_mv = $fall3"
echo "trip_mv = $rise4"
echo "trip_mv = $fall4"
let hysteresis = $rise1 - $fall1
echo "hysteresis_mv = $&hysteresis"
let hysteresis = $rise2 - $fall2
echo "hysteresis_mv = $&hysteresis"
let hysteresis = $rise3 - $fall3
echo "hysteresis_mv = $&hysteresis"
let hysteresis = $rise4 - $fall4
echo "hysteresis_mv = $&hysteresis"

* ---------------------------------------------------------------- delay
reset
tran 1n 7u 0 20n
foreach k 1 2 3 4
  meas tran t_rise when v(cmp$k)=$half rise=1 from=3u
  meas tran t_fall when v(cmp$k)=$half fall=1 from=5u
  let delay_rise = (t_rise - 3.005u)*1e9
  let delay_fall = (t_fall - 5.005u)*1e9
  echo "delay_ns = $&delay_rise"
  echo "delay_ns = $&delay_fall"
end
rusage all
.endc
.end
