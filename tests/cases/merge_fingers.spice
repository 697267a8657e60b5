* two fingers of one PMOS, drain and source swapped on the second, a tied dummy and a wire cap
.subckt t a b g vdd
X0 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u
X1 b g a vdd sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=4u l=0.5u
X2 a a a vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u
C0 a b 1.5f
C1 g 0 0.25f
.ends t
