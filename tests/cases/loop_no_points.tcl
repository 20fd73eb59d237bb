set records {
    {w_n 0.68 gamma 1 fingers 2 spacing 2 amplitude 1.2}
}
