# Charge sharing with a path below VMID

## 1 Cause

The error budget takes the charge shared at CONNECT from a path at VMID. The
model's read deck shows the path lower, because PRE's fall opens prech and
the idle upper switches, whose gate charge pulls L0, M0 and BUS down. At
CONNECT the path sits at 0.241, 0.287 and 0.181 V at tt, ss and ff, against
a precharge level of 0.306, 0.328 and 0.284 V. The sharing term of a 0.45 V
peak is then -3.78, -2.78 and -5.20 mV, beyond the -3.8 mV that the budget
gives it at ff.

## 2 Status

The leaf switch's charge (+0.76, +0.47 and +1.04 mV) and, at ff, the capture
offset (+0.67 mV) work against the sharing term. The nominal slicemc run gives
-2.89, -2.30 and -3.28 mV at 0.45 V, and the peak error rows hold. The budget
line stays exceeded at ff and nothing was changed. Dummy switches on the upper
switches or a slower edge of PRE would shrink the kick.
