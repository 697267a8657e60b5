* a device with m: copies, not fingers
X0 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u m=2
