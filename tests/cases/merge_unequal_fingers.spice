* two fingers of one NMOS with unequal widths: ng cannot describe them
X0 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u
X1 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u
