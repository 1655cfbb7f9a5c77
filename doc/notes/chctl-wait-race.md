# chctl: TRK set on the edge that ends WAIT

A slice bench at tt saw a channel leave WAIT after reset and go straight to TRK
and FLAG with no input, holding the baseline as a false event. WAIT clears when
CMPB falls, and the TRK latch took WAIT's complement directly, so for one gate
delay it saw WAIT low while CMPB was still above its threshold. With the
simulator's coarse steps the race showed, and with fine steps it did not, so
the margin was a fraction of a gate delay.

TRK now takes ARM, which is WAITB and a delay gate's copy of it. ARM rises about
a delay gate after WAIT falls, by when CMPB has settled low, and falls with
WAIT, so the reset of TRK is not delayed.
