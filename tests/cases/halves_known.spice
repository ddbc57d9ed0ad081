* biquad, extracted by Magic
.subckt biquad VDDA VSS LPP LPN
X0 LPN LPN cap_cmim l=10.365u w=10.365u
X1 xg2_xap_gc xg2_prea VDDA VDDA sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
Cw0 xg2_xap_gc VSS 1.0e-13
Cw1 xg2_xan_gc VSS 1.1e-13
Cw2 xg2_xap_gc xg2_xan_gc 5e-15
Cw3 LPP VSS 1.0e-12
Cw4 LPN VSS 1.02e-12
Cw5 LPP xg2_prea 2.5f
Cw6 xg2_prea VSS 4e-15
Rfloat0 net_95_28_674_46 0 1e15
.ends biquad
