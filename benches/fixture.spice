* ---------------------------------------------------------------- fixture.spice
* Supplies, source impedance and ADC load around suktree
* ---------------------------------------------------------------------------------

.include spice/tree.spice
.include spice/suktree.spice
.include benches/harness.spice

* ----------------------------------------------------------------- supplies
* The sequencer's buffers run from VDDD, so VDD carries the IP alone. Both
* ramp up in 100 ns: the operating point at zero supply always converges,
* where one at full supply can fail on a mismatch sample's latches.
vdd  vdd  0 pwl 0 0 100n {vdd}
vddd vddd 0 pwl 0 0 100n {vdd}
iref vdd  iref 10u

* 1 kOhm source impedance
xrin0 src0 in0 0 rppd w=1u l=3.6u
xrin1 src1 in1 0 rppd w=1u l=3.6u
xrin2 src2 in2 0 rppd w=1u l=3.6u
xrin3 src3 in3 0 rppd w=1u l=3.6u
xrin4 src4 in4 0 rppd w=1u l=3.6u
xrin5 src5 in5 0 rppd w=1u l=3.6u
xrin6 src6 in6 0 rppd w=1u l=3.6u
xrin7 src7 in7 0 rppd w=1u l=3.6u

* ------------------------------------------------------------------- device
xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 iref vout addr2 addr1 addr0 valid
+ connect pre clr0 clr1 clr2 clr3 clr4 clr5 clr6 clr7 rst suktree

* ADC input, sampled on the falling edge of SAMPLE
cadc vout 0 2p
