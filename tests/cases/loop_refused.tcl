# gamma 0.75 and 1.25 fit no pfet finger count beside two nfet fingers of 0.34 um
set points {
    {w_n 0.68 gamma 0.75 fingers 2 spacing 2 amplitude 1.2}
    {w_n 0.68 gamma 1.25 fingers 2 spacing 2 amplitude 1.2}
}
