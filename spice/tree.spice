* ------------------------------------------------------------------ tree.spice
* Seven-node arbiter with its switch tree
* ---------------------------------------------------------------------------
* Hand-written.

.subckt tree VDD VSS RST PRE F0 F1 F2 F3 F4 F5 F6 F7
+            G0 G1 G2 G3 G4 G5 G6 G7 L0 L1 L2 L3 BUS VMID

* ---------------------------------------------------------------- arbiter
* leaves
xleaf0 VDD VSS F0  F1  GL0 RST RL0  G0  G1  arbnode
xleaf1 VDD VSS F2  F3  GL1 RST RL1  G2  G3  arbnode
xleaf2 VDD VSS F4  F5  GL2 RST RL2  G4  G5  arbnode
xleaf3 VDD VSS F6  F7  GL3 RST RL3  G6  G7  arbnode

* middle
xmid0  VDD VSS RL0 RL1 GM0 RST RM0  GL0 GL1 arbnode
xmid1  VDD VSS RL2 RL3 GM1 RST RM1  GL2 GL3 arbnode

* root, its grant tied high and its request unused
xroot  VDD VSS RM0 RM1 VDD RST RTOP GM0 GM1 arbnode

* ---------------------------------------------------------------- switches
xsl0   VDD VSS L0  M0  GL0 PRE tgsw
xsl1   VDD VSS L1  M0  GL1 PRE tgsw
xsl2   VDD VSS L2  M1  GL2 PRE tgsw
xsl3   VDD VSS L3  M1  GL3 PRE tgsw
xsm0   VDD VSS M0  BUS GM0 PRE tgsw
xsm1   VDD VSS M1  BUS GM1 PRE tgsw
xpre   VDD VSS BUS VMID PRE prech

* ---------------------------------------------------------------- wire loads
* Estimates at 0.1 fF/um until the tree is drawn. One granted path (one L,
* one M and BUS) holds 400 um, 40 fF.
xwl0   L0   VSS cparasitic c=10f
xwl1   L1   VSS cparasitic c=10f
xwl2   L2   VSS cparasitic c=10f
xwl3   L3   VSS cparasitic c=10f
xwm0   M0   VSS cparasitic c=15f
xwm1   M1   VSS cparasitic c=15f
xwbus  BUS  VSS cparasitic c=15f

* Node to node logic wires: leaf to middle 100 um, middle to root 150 um
xwrl0  RL0  VSS cparasitic c=10f
xwrl1  RL1  VSS cparasitic c=10f
xwrl2  RL2  VSS cparasitic c=10f
xwrl3  RL3  VSS cparasitic c=10f
xwgl0  GL0  VSS cparasitic c=10f
xwgl1  GL1  VSS cparasitic c=10f
xwgl2  GL2  VSS cparasitic c=10f
xwgl3  GL3  VSS cparasitic c=10f
xwrm0  RM0  VSS cparasitic c=15f
xwrm1  RM1  VSS cparasitic c=15f
xwgm0  GM0  VSS cparasitic c=15f
xwgm1  GM1  VSS cparasitic c=15f

* RST and PRE run past all seven nodes and six switches, 500 um each
xwrst  RST  VSS cparasitic c=50f
xwpre  PRE  VSS cparasitic c=50f

.ends tree
