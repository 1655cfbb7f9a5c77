* ---------------------------------------------------------------- harness.spice
* Read sequencer in d_cosim, bridged to the analog top
* ---------------------------------------------------------------------------------

.subckt harness VDDD VSS VALID ADDR2 ADDR1 ADDR0 SETTLE2 SETTLE1 SETTLE0
+ CONNECT PRE SAMPLE RST CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CLR6 CLR7 rearm=1

* ------------------------------------------------------ clock and reset
* 50 MHz, first rising edge at 10.11 ns. Reset is held for the first 180 ns,
* and again for 180 ns from rearm where a bench reruns a case from reset.
* The clock is digital from d_osc, because a pulse source through a bridge
* puts four breakpoints in every cycle. Its delays of 110 ps place its
* edges where the 200 ps pulse and its bridge placed them.
vclkctl clkctl VSS 0
aclk    clkctl dclk clock
.model clock d_osc cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=0 rise_delay=110p fall_delay=110p
vrstn rstn  VSS pwl 0 0 180n 0 180.5n {vdd} {rearm} {vdd} {rearm + 0.5n} 0
+ {rearm + 180.5n} 0 {rearm + 181n} {vdd}

* d_cosim gives its outputs only after the first event, and the supplies
* ramp for 100 ns. This power-on pulse holds CLR, PRE and RST high through
* the ramp, until the sequencer's own reset has long acted.
vpor  por   VSS pwl 0 {vdd} 160n {vdd} 160.5n 0

* -------------------------------------------------------- inputs to logic
* The IP's outputs see a kit buffer, as they would see the ADC's logic.
xbvalid valid_b VALID VDDD VSS sg13g2_buf_1
xba2    addr2_b ADDR2 VDDD VSS sg13g2_buf_1
xba1    addr1_b ADDR1 VDDD VSS sg13g2_buf_1
xba0    addr0_b ADDR0 VDDD VSS sg13g2_buf_1

abits [rstn valid_b addr2_b addr1_b addr0_b SETTLE2 SETTLE1 SETTLE0]
+ [drstn dvalid da2 da1 da0 ds2 ds1 ds0] tobits
.model tobits adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* -------------------------------------------------------------- sequencer
aseq [dclk drstn dvalid da2 da1 da0 ds2 ds1 ds0]
+ [dconnect dpre dsample drst dclr7 dclr6 dclr5 dclr4 dclr3 dclr2 dclr1 dclr0] null readseq_model
.model readseq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/readseq.vvp"]

* ------------------------------------------------------- outputs to the IP
aout [dconnect dpre dsample drst dclr7 dclr6 dclr5 dclr4 dclr3 dclr2 dclr1 dclr0]
+ [connect_a pre_a sample_a rst_a clr7_a clr6_a clr5_a clr4_a clr3_a clr2_a clr1_a clr0_a] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p

xdconnect CONNECT connect_a VDDD VSS sg13g2_buf_4
xdpre     PRE     pre_a     por VDDD VSS sg13g2_or2_2
xdsample  SAMPLE  sample_a  VDDD VSS sg13g2_buf_1
xdrst     RST     rst_a     por VDDD VSS sg13g2_or2_2
xdclr7    CLR7    clr7_a    por VDDD VSS sg13g2_or2_1
xdclr6    CLR6    clr6_a    por VDDD VSS sg13g2_or2_1
xdclr5    CLR5    clr5_a    por VDDD VSS sg13g2_or2_1
xdclr4    CLR4    clr4_a    por VDDD VSS sg13g2_or2_1
xdclr3    CLR3    clr3_a    por VDDD VSS sg13g2_or2_1
xdclr2    CLR2    clr2_a    por VDDD VSS sg13g2_or2_1
xdclr1    CLR1    clr1_a    por VDDD VSS sg13g2_or2_1
xdclr0    CLR0    clr0_a    por VDDD VSS sg13g2_or2_1

.ends harness
