tgswron on-resistance of a closed tree switch
* --------------------------------------------------------------- tgswron.sp
* On-resistance of one closed tgsw at two path levels
* ---------------------------------------------------------------------------

* ----------------------------------------------------------------- supplies
vdd vdd 0 {vdd}

* ----------------------------------------------------------------- controls
* G held high and PRE low through 1 kOhm of rppd each
xrg vdd g   0 rppd w=1u l=3.6u m=1 b=0
xrp 0   pre 0 rppd w=1u l=3.6u m=1 b=0

* ----------------------------------------------------------------- path
* A is set from the level source through 1 kOhm, and the test current
* leaves through B. A test current of 1 uA each way keeps both ends within
* about 10 mV of each other, and the difference of the two points cancels
* any leakage.
vlevel level 0 0.45
xra level a 0 rppd w=1u l=3.6u m=1 b=0
itest b 0 0
xdut vdd 0 a b g pre tgsw

.control
set num_threads=1
foreach level 0.15 0.45
  alter vlevel dc = $level
  dc itest -1u 1u 2u
  let drop = v(a) - v(b)
  let ron_kohm = (drop[1] - drop[0]) / 2e-6 / 1e3
  echo "ron_kohm = $&ron_kohm"
end
.endc
.end
