adi::toggle::draw adi_tff_x2 {w_n 1.36 gamma 1 fingers 4 spacing 2}
