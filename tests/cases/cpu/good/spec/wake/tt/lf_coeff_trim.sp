lf_coeff: stand-in deck
.end
