* biquad, extracted by Magic
.subckt biquad VDDA VSS LPP LPN
Cw0 LPP VSS 1.0e-12
Cw1 LPN VSS
.ends biquad
