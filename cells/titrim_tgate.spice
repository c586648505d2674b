* Transmission gate, on while on is high, with the PMOS twice as wide as the NMOS
.subckt titrim_tgate a b on on_n vdd vss w=1u
xn a on b vss sg13_lv_nmos w={w} l=0.13u ng=1 ad={0.29e-6*w} as={0.29e-6*w} pd={2*w+0.58e-6} ps={2*w+0.58e-6}
xp a on_n b vdd sg13_lv_pmos w={2*w} l=0.13u ng=1 ad={0.58e-6*w} as={0.58e-6*w} pd={4*w+0.58e-6} ps={4*w+0.58e-6}
.ends titrim_tgate
