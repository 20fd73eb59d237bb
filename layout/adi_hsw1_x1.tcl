adi::template adi_hsw1_x1 3.84 {w_n 0.34 gamma 1 fingers 1 spacing 2}

adi::half_switch Y_N Y
adi::rails
adi::ports {C C_N Y Y_N VDD VSS}
