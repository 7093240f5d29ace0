.subckt cell a b vss
XR a b vss rppd w=1u l=20u b=0
XM a b vss vss sg13_lv_nmos w=2u l=1u ng=2
.ends cell
