* host flip-flop D input, about inv_1
.subckt host_input in vdd vss
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
cwire in vss 5f
.ends
