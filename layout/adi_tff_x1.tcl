adi::toggle::draw adi_tff_x1 {w_n 0.68 gamma 1 fingers 2 spacing 2}
