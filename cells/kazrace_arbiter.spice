.subckt kazrace_arbiter in_top in_bottom arbiter_clock main q qb vdd vss

* NAND LATCH
* The path ends drive the latch directly. A buffer in front of it added about 100 ps of
* unmatched delay on each side, and its mismatch gave up to 3 ps of random offset.
* At ss -40 C both feedback devices sit near threshold at the balance point, and the pMOS is
* the weaker, so it is drawn wider. Four fingers halve the drain junction on q and qb. The
* input device sits at the bottom of each stack, so its drain adds nothing to q or qb.
xqpi q in_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqpf q qb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xqnf q qb q_stack vss sg13_lv_nmos w=8u l=0.13u ng=4
xqni q_stack in_top vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xbpi qb in_bottom vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbpf qb q vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xbnf qb q qb_stack vss sg13_lv_nmos w=8u l=0.13u ng=4
xbni qb_stack in_bottom vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* COMPLETION GATES
* They read the same nets as the latch, so the clock follows the latch inputs by two gates at every corner.
xc1pt both_b in_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc1pb both_b in_bottom vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc1nt both_b in_top c1_stack vss sg13_lv_nmos w=1.2u l=0.13u
xc1nb c1_stack in_bottom vss vss sg13_lv_nmos w=1.2u l=0.13u
xc2pb both_b in_bottom vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc2pt both_b in_top vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc2nb both_b in_bottom c2_stack vss sg13_lv_nmos w=1.2u l=0.13u
xc2nt c2_stack in_top vss vss sg13_lv_nmos w=1.2u l=0.13u

* CLOCK BUFFER
xkn arbiter_clock both_b vss vss sg13_lv_nmos w=1u l=0.13u
xkp arbiter_clock both_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* MAIN SAMPLER
* The input pair stays at 1 um, because its gates are the only load on q and qb besides
* the latch. The wider tail and cross-coupled pair speed the decision at slow.
xstail tail arbiter_clock vss vss sg13_lv_nmos w=3u l=0.13u
xsit drain_top qb tail vss sg13_lv_nmos w=1u l=0.13u
xsib drain_bottom q tail vss sg13_lv_nmos w=1u l=0.13u
xsnt sense_top sense_bottom drain_top vss sg13_lv_nmos w=1.5u l=0.13u
xsnb sense_bottom sense_top drain_bottom vss sg13_lv_nmos w=1.5u l=0.13u
xspt sense_top sense_bottom vdd vdd sg13_lv_pmos w=1u l=0.13u
xspb sense_bottom sense_top vdd vdd sg13_lv_pmos w=1u l=0.13u
xsrt sense_top arbiter_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsrb sense_bottom arbiter_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsdt drain_top arbiter_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsdb drain_bottom arbiter_clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u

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
xomn main hold_bottom vss vss sg13_lv_nmos w=1u l=0.13u
xomp main hold_bottom vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* dummy output balances the hold latch
xodn main_dummy hold_top vss vss sg13_lv_nmos w=1u l=0.13u
xodp main_dummy hold_top vdd vdd sg13_lv_pmos w=1.5u l=0.13u
.ends
