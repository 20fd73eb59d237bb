adi::template adi_hsw0_x2 3.84 {w_n 0.68 gamma 1 fingers 2 spacing 2}

adi::half_switch Y Y_N
adi::rails
adi::ports {C C_N Y Y_N VDD VSS}
