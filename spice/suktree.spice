* ---------------------------------------------------------------- suktree.spice
* suktree analog top, eight channels to one buffer
* ---------------------------------------------------------------------------------

.subckt suktree VDD VSS IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IREF VOUT ADDR2 ADDR1 ADDR0 VALID
+ CONNECT PRE CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CLR6 CLR7 RST

* ------------------------------------------------------------------- bias
xbias VDD VSS IREF VBP VBN VBL VMID bias
* Bias lines to the slices and the buffer, outside the bias cell
xwirebp VBP VSS cparasitic C=100f
xwirebn VBN VSS cparasitic C=100f
xwirebl VBL VSS cparasitic C=100f
xwiremid VMID VSS cparasitic C=100f

* --------------------------------------------------------------- channels
xslice0 VDD VSS IN0 VBP VBN VBL CLR0 CHG0 CHGB0 BL0 BLB0 SEL0 SELB0 L0 CMP0 HOLD0 HOLD0 slice
xslice1 VDD VSS IN1 VBP VBN VBL CLR1 CHG1 CHGB1 BL1 BLB1 SEL1 SELB1 L0 CMP1 HOLD1 HOLD1 slice
xslice2 VDD VSS IN2 VBP VBN VBL CLR2 CHG2 CHGB2 BL2 BLB2 SEL2 SELB2 L1 CMP2 HOLD2 HOLD2 slice
xslice3 VDD VSS IN3 VBP VBN VBL CLR3 CHG3 CHGB3 BL3 BLB3 SEL3 SELB3 L1 CMP3 HOLD3 HOLD3 slice
xslice4 VDD VSS IN4 VBP VBN VBL CLR4 CHG4 CHGB4 BL4 BLB4 SEL4 SELB4 L2 CMP4 HOLD4 HOLD4 slice
xslice5 VDD VSS IN5 VBP VBN VBL CLR5 CHG5 CHGB5 BL5 BLB5 SEL5 SELB5 L2 CMP5 HOLD5 HOLD5 slice
xslice6 VDD VSS IN6 VBP VBN VBL CLR6 CHG6 CHGB6 BL6 BLB6 SEL6 SELB6 L3 CMP6 HOLD6 HOLD6 slice
xslice7 VDD VSS IN7 VBP VBN VBL CLR7 CHG7 CHGB7 BL7 BLB7 SEL7 SELB7 L3 CMP7 HOLD7 HOLD7 slice

xctl0 VDD VSS CMP0 CLR0 GNT0 CONNECT FLAG0 CHG0 CHGB0 BL0 BLB0 SEL0 SELB0 chctl
xctl1 VDD VSS CMP1 CLR1 GNT1 CONNECT FLAG1 CHG1 CHGB1 BL1 BLB1 SEL1 SELB1 chctl
xctl2 VDD VSS CMP2 CLR2 GNT2 CONNECT FLAG2 CHG2 CHGB2 BL2 BLB2 SEL2 SELB2 chctl
xctl3 VDD VSS CMP3 CLR3 GNT3 CONNECT FLAG3 CHG3 CHGB3 BL3 BLB3 SEL3 SELB3 chctl
xctl4 VDD VSS CMP4 CLR4 GNT4 CONNECT FLAG4 CHG4 CHGB4 BL4 BLB4 SEL4 SELB4 chctl
xctl5 VDD VSS CMP5 CLR5 GNT5 CONNECT FLAG5 CHG5 CHGB5 BL5 BLB5 SEL5 SELB5 chctl
xctl6 VDD VSS CMP6 CLR6 GNT6 CONNECT FLAG6 CHG6 CHGB6 BL6 BLB6 SEL6 SELB6 chctl
xctl7 VDD VSS CMP7 CLR7 GNT7 CONNECT FLAG7 CHG7 CHGB7 BL7 BLB7 SEL7 SELB7 chctl

* ----------------------------------------------------- arbiter and switches
xtree VDD VSS RST PRE FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7
+ GNT0 GNT1 GNT2 GNT3 GNT4 GNT5 GNT6 GNT7 L0 L1 L2 L3 BUS VMID tree
xaddr VDD VSS GNT0 GNT1 GNT2 GNT3 GNT4 GNT5 GNT6 GNT7 ADDR0 ADDR1 ADDR2 VALID addrenc

* ----------------------------------------------------------------- output
xbuf VDD VSS BUS VOUT VOUT VBP VBN buffer

.ends suktree
