.subckt kazrace_stage in_top in_bottom challenge out_top out_bottom vdd vss

* CHALLENGE COMPLEMENT
xcn challenge_b challenge vss vss sg13_lv_nmos w=0.3u l=0.13u
xcp challenge_b challenge vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* TOP MUX
* Two fingers share the mux-side diffusion, which halves the junction on the slower node.
* Wider switches only add junction to both nets, so 1 um is near the delay optimum.
xstn mux_top challenge_b in_top vss sg13_lv_nmos w=1u l=0.13u ng=2
xstp mux_top challenge in_top vdd sg13_lv_pmos w=1u l=0.13u ng=2
xctn mux_top challenge in_bottom vss sg13_lv_nmos w=1u l=0.13u ng=2
xctp mux_top challenge_b in_bottom vdd sg13_lv_pmos w=1u l=0.13u ng=2

* BOTTOM MUX
xsbn mux_bottom challenge_b in_bottom vss sg13_lv_nmos w=1u l=0.13u ng=2
xsbp mux_bottom challenge in_bottom vdd sg13_lv_pmos w=1u l=0.13u ng=2
xcbn mux_bottom challenge in_top vss sg13_lv_nmos w=1u l=0.13u ng=2
xcbp mux_bottom challenge_b in_top vdd sg13_lv_pmos w=1u l=0.13u ng=2

* RESTORING INVERTERS
* Twice inv_1 with a shared drain: the stage is mostly self-loaded, and this size sets the
* mismatch sigma near 6 ps. The last stage also drives the injector, which needs inv_1 or more.
xitn out_top mux_top vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
xitp out_top mux_top vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2
xibn out_bottom mux_bottom vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
xibp out_bottom mux_bottom vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2

* WIRE LOADS, ESTIMATED
cwt mux_top vss 0.4f
cwb mux_bottom vss 0.4f
cwot out_top vss 0.8f
cwob out_bottom vss 0.8f
.ends
