adi::template adi_hsw1_x1 3.84 {w_n 0.34 gamma 1 fingers 1 spacing 2}

adi::ring ptap lower 0.54 2.79
adi::ring ntap lower 0.54 2.79
adi::device n_lower nmos lower 1.26
adi::device p_lower pmos lower 1.26

# sources to the rails
adi::strap n_lower 0 0
adi::strap p_lower 0 3.78

# drains share track 4, y_n in the lower half and y carried into the
# empty upper half
lassign [adi::column [adi::track 4] 1 n_lower] y0 y1
adi::pin Y_N metal2 [expr {[adi::track 4] - 0.10}] $y0 [expr {[adi::track 4] + 0.10}] 2.60 output
lassign [adi::column [adi::track 4] 1 p_lower] y0 y1
adi::pin Y metal2 [expr {[adi::track 4] - 0.10}] $y0 [expr {[adi::track 4] + 0.10}] 4.90 output

set c [adi::gate n_lower [adi::track 2]]
adi::pin C metal2 [expr {[adi::track 2] - 0.10}] [expr {$c - 0.145}] [expr {[adi::track 2] + 0.10}] 2.10 input
set cn [adi::gate p_lower [adi::track 5]]
adi::pin C_N metal2 [expr {[adi::track 5] - 0.10}] 1.60 [expr {[adi::track 5] + 0.10}] [expr {$cn + 0.145}] input
adi::rails
adi::ports {C C_N Y Y_N VDD VSS}
