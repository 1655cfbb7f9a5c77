* pile_up.sp, events of a generated table

bsrc2 src2 0 v = 0.30*((time-500.0n)/1u)*exp(1-(time-500.0n)/1u)*(time>500.0n)
+ + 0.35*((time-1900.0n)/1u)*exp(1-(time-1900.0n)/1u)*(time>1900.0n)

.tran 0.5n 5.00u 0 1n
.end
