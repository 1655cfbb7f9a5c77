* two_reads.sp, events of a generated table

bsrc3 src3 0 v = 0.45*((time-500.0n)/1u)*exp(1-(time-500.0n)/1u)*(time>500.0n)
bsrc5 src5 0 v = 0.15*((time-1500.0n)/1u)*exp(1-(time-1500.0n)/1u)*(time>1500.0n)

.tran 0.5n 3.50u 0 1n
.end
