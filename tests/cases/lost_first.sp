* lost_first.sp, events of a generated table

bsrc5 src5 0 v = 0.30*((time-200.0n)/1u)*exp(1-(time-200.0n)/1u)*(time>200.0n)
+ + 0.20*((time-2700.0n)/1u)*exp(1-(time-2700.0n)/1u)*(time>2700.0n)

.tran 0.5n 5.00u 0 1n
.end
