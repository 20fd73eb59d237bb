* twenty lv nFETs of one size for the mismatch tests
.subckt mc_bank d g s b
X0 d g s b sg13_lv_nmos w=0.34u l=0.13u
X1 d g s b sg13_lv_nmos w=0.34u l=0.13u
X2 d g s b sg13_lv_nmos w=0.34u l=0.13u
X3 d g s b sg13_lv_nmos w=0.34u l=0.13u
X4 d g s b sg13_lv_nmos w=0.34u l=0.13u
X5 d g s b sg13_lv_nmos w=0.34u l=0.13u
X6 d g s b sg13_lv_nmos w=0.34u l=0.13u
X7 d g s b sg13_lv_nmos w=0.34u l=0.13u
X8 d g s b sg13_lv_nmos w=0.34u l=0.13u
X9 d g s b sg13_lv_nmos w=0.34u l=0.13u
X10 d g s b sg13_lv_nmos w=0.34u l=0.13u
X11 d g s b sg13_lv_nmos w=0.34u l=0.13u
X12 d g s b sg13_lv_nmos w=0.34u l=0.13u
X13 d g s b sg13_lv_nmos w=0.34u l=0.13u
X14 d g s b sg13_lv_nmos w=0.34u l=0.13u
X15 d g s b sg13_lv_nmos w=0.34u l=0.13u
X16 d g s b sg13_lv_nmos w=0.34u l=0.13u
X17 d g s b sg13_lv_nmos w=0.34u l=0.13u
X18 d g s b sg13_lv_nmos w=0.34u l=0.13u
X19 d g s b sg13_lv_nmos w=0.34u l=0.13u
.ends
