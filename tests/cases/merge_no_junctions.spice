* a device without its junction areas
X0 a g b 0 sg13_lv_nmos w=4u l=0.13u
