* three fingers of one device, one of them written with source and drain swapped
.subckt pair D G S B
X0 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=1u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=1u l=1u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=2u pre_layout=0
C0 D S 1f
.ends pair
