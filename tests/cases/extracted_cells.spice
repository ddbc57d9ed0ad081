* Extracted devices of one gm_cell side, one CMFB device and one of each resistor,
* written for the noise-role tests
.subckt biquad VDDA VSS LPP LPN VCP VCN VBP CMC
X0 xg2_sap xg2_xap_gc xg2_xap_rc VDDA sg13_hv_pmos w=8u l=0.5u
X1 xg2_xap_cr xg2_xap_gc xg2_xap_rr VDDA sg13_hv_pmos w=8u l=0.5u
X2 LPP VCP xg2_xap_cr VDDA sg13_hv_pmos w=10u l=0.5u
X3 xg2_sap bpp xg2_xap_x xg2_sap sg13_hv_pmos w=10u l=0.5u
X4 xg2_xap_dn1 xg2_xap_gn xg2_xap_x VSS sg13_hv_nmos w=10u l=2u
X5 xg2_xap_kn VCN LPP VSS sg13_hv_nmos w=10u l=0.5u
X6 xg2_xap_gn VCN xg2_xap_x VSS sg13_hv_nmos w=0.3u l=0.5u
X7 LPP CMC VSS VSS sg13_hv_nmos w=4u l=2u
X8 xg2_sp VBP VDDA VDDA sg13_hv_pmos w=8u l=2u
X9 xcmlp_s1 LPP xcmlp_d1 VDDA sg13_hv_pmos w=4u l=1u
X10 VDDA xg2_xap_rc VSS rppd w=2u l=10u
X11 xg2_xap_gc xg2_xap_gm VSS rhigh w=0.5u l=8u
X12 xg2_xap_dn1 VSS VSS rppd w=2u l=23u
X13 xg2_sap xg2_san VSS rppd w=2u l=24.5u
+ b=0
X14 LPP VSS cap_cmim w=10u l=10u
X15 xg2_xap_x xg2_enab VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends biquad
