.subckt kazrace_shadow arbiter_clock q qb main shadow flag response done vdd vss

* DELAY LINE
* Two long-channel inverters and four short ones set the shadow delay. It must exceed five
* latch time constants at every corner, which is tightest at slow (about 460 ps). The drawn
* core's wiring lengthens every stage, so the line is sized on the extraction, where four
* long-channel stages gave 845 ps at slow and pushed the settle time to 1.89 ns.
xd1n delay1 arbiter_clock vss vss sg13_lv_nmos w=0.3u l=0.3u
xd1p delay1 arbiter_clock vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xd2n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.3u
xd2p delay2 delay1 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xd3n delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3p delay3 delay2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd4n delay4 delay3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4p delay4 delay3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd5n delay5 delay4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5p delay5 delay4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xd6n shadow_clock delay5 vss vss sg13_lv_nmos w=1u l=0.13u
xd6p shadow_clock delay5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* SHADOW SAMPLER
* The input pair stays at 1 um, because its gates are the only load on q and qb besides
* the latch. The wider tail and cross-coupled pair speed the decision at slow.
xstail tail shadow_clock vss vss sg13_lv_nmos w=3u l=0.13u
xsit drain_top qb tail vss sg13_lv_nmos w=1u l=0.13u
xsib drain_bottom q tail vss sg13_lv_nmos w=1u l=0.13u
xsnt sense_top sense_bottom drain_top vss sg13_lv_nmos w=1.5u l=0.13u
xsnb sense_bottom sense_top drain_bottom vss sg13_lv_nmos w=1.5u l=0.13u
xspt sense_top sense_bottom vdd vdd sg13_lv_pmos w=1u l=0.13u
xspb sense_bottom sense_top vdd vdd sg13_lv_pmos w=1u l=0.13u
xsrt sense_top shadow_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsrb sense_bottom shadow_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsdt drain_top shadow_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsdb drain_bottom shadow_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* HOLD LATCH
xhtp hold_top sense_top vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xhtf hold_top hold_bottom vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xhtn hold_top sense_top hold_top_stack vss sg13_lv_nmos w=1u l=0.13u
xhtm hold_top_stack hold_bottom vss vss sg13_lv_nmos w=1u l=0.13u
xhbp hold_bottom sense_bottom vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xhbf hold_bottom hold_top vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xhbn hold_bottom sense_bottom hold_bottom_stack vss sg13_lv_nmos w=1u l=0.13u
xhbm hold_bottom_stack hold_top vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT
xosn shadow hold_bottom vss vss sg13_lv_nmos w=1u l=0.13u
xosp shadow hold_bottom vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xobn shadow_b hold_top vss vss sg13_lv_nmos w=1u l=0.13u
xobp shadow_b hold_top vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* MAIN COMPLEMENT
xmbn main_b main vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbp main_b main vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* FLAG
* flag = main xor shadow as AOI22 of (main, shadow) and their complements, with main and
* shadow swapping stack positions between the two branches.
xfp1 flag_pull main vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xfp2 flag_pull shadow vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xfp3 flag main_b flag_pull vdd sg13_lv_pmos w=0.9u l=0.13u
xfp4 flag shadow_b flag_pull vdd sg13_lv_pmos w=0.9u l=0.13u
xfn1 flag main flag_true vss sg13_lv_nmos w=0.6u l=0.13u
xfn2 flag_true shadow vss vss sg13_lv_nmos w=0.6u l=0.13u
xfn3 flag shadow_b flag_false vss sg13_lv_nmos w=0.6u l=0.13u
xfn4 flag_false main_b vss vss sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT MUX
xfbn flag_b flag vss vss sg13_lv_nmos w=0.6u l=0.13u
xfbp flag_b flag vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xrp1 response_pull flag vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xrp2 response_pull shadow vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xrp3 response_b flag_b response_pull vdd sg13_lv_pmos w=1.8u l=0.13u
xrp4 response_b main response_pull vdd sg13_lv_pmos w=1.8u l=0.13u
xrn1 response_b flag response_shadow vss sg13_lv_nmos w=1.2u l=0.13u
xrn2 response_shadow shadow vss vss sg13_lv_nmos w=1.2u l=0.13u
xrn3 response_b flag_b response_main vss sg13_lv_nmos w=1.2u l=0.13u
xrn4 response_main main vss vss sg13_lv_nmos w=1.2u l=0.13u
xron response response_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrop response response_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* COMPLETION
* done waits for the shadow sampler to decide, then for the flag and mux to settle,
* and drops with the arbiter clock. The output mux glitches to the old shadow value while
* main has already switched, so the wait must cover the shadow hold latch, the flag and
* the mux with margin; four long-channel inverters give it.
xe1pt decided sense_top vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe1pb decided sense_bottom vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe1nt decided sense_top e1_stack vss sg13_lv_nmos w=0.3u l=0.13u
xe1nb e1_stack sense_bottom vss vss sg13_lv_nmos w=0.3u l=0.13u
xe2pb decided sense_bottom vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe2pt decided sense_top vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe2nb decided sense_bottom e2_stack vss sg13_lv_nmos w=0.3u l=0.13u
xe2nt e2_stack sense_top vss vss sg13_lv_nmos w=0.3u l=0.13u
xw1n settle1 decided vss vss sg13_lv_nmos w=0.3u l=0.13u
xw1p settle1 decided vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xw2n settle2 settle1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xw2p settle2 settle1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xw3n settle3 settle2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xw3p settle3 settle2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xw4n settle4 settle3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xw4p settle4 settle3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xw5n settle5 settle4 vss vss sg13_lv_nmos w=0.3u l=0.3u
xw5p settle5 settle4 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xw6n settle6 settle5 vss vss sg13_lv_nmos w=0.3u l=0.3u
xw6p settle6 settle5 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xw7n settle7 settle6 vss vss sg13_lv_nmos w=0.3u l=0.3u
xw7p settle7 settle6 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xw8n settle8 settle7 vss vss sg13_lv_nmos w=0.3u l=0.3u
xw8p settle8 settle7 vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xdp1 done_b arbiter_clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xdp2 done_b settle8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xdn1 done_b arbiter_clock done_stack vss sg13_lv_nmos w=0.45u l=0.13u
xdn2 done_stack settle8 vss vss sg13_lv_nmos w=0.45u l=0.13u
xdon done done_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xdop done done_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
.ends
