.subckt kazrace_power clk sleep response_gated flag_gated valid_gated done ready response flag valid vdd vgated vss

* SLEEP INPUT
xsin sleep_b sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xsip sleep_b sleep vdd vdd sg13_lv_pmos w=0.5u l=0.3u

* HEADER DRIVER
* The pull-down is a stack of two because it is off in sleep with the full supply across it.
xhdn1 header_gate sleep_b header_mid vss sg13_lv_nmos w=3u l=0.13u
xhdn2 header_mid sleep_b vss vss sg13_lv_nmos w=3u l=0.13u
xhdp header_gate sleep_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* HEADER
* 400 um leaks 3.8 nA at the fast corner and brings the rail to 95% within 6.6 ns of release at slow.
xheader vgated header_gate vdd vdd sg13_hv_pmos w=400u l=0.45u ng=80

* RAIL DECAP
* 10.1 pF at tt and 9.7 to 10.5 pF over corners. A race droops the rail by about 15 to 25 mV.
xdecap1 vss vgated vss vss sg13_lv_nmos w=100u l=2u ng=20
xdecap2 vss vgated vss vss sg13_lv_nmos w=100u l=2u ng=20
xdecap3 vss vgated vss vss sg13_lv_nmos w=100u l=2u ng=20
xdecap4 vss vgated vss vss sg13_lv_nmos w=100u l=2u ng=20

* ARMED LATCH
* Armed is set while clk is low after release, so that ready waits for a real clk rise.
* Its pull-up is short-channel so that a release just before a rise still catches the low phase.
xan1 armed sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xan2 armed clk armed_n vss sg13_lv_nmos w=0.15u l=0.13u
xan3 armed_n armed_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xap1 armed_p sleep vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xap2 armed clk armed_p vdd sg13_lv_pmos w=0.3u l=0.13u
xap3 armed armed_b armed_p vdd sg13_lv_pmos w=0.3u l=0.5u
xabn armed_b armed vss vss sg13_lv_nmos w=0.15u l=0.13u
xabp armed_b armed vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* READY LATCH
xrn1 ready_b sleep_b ready_n vss sg13_lv_nmos w=0.15u l=0.13u
xrn2 ready_n clk ready_m vss sg13_lv_nmos w=0.15u l=0.13u
xrn3 ready_m armed vss vss sg13_lv_nmos w=0.15u l=0.13u
xrn4 ready_n ready vss vss sg13_lv_nmos w=0.15u l=0.13u
xrp1 ready_b sleep_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xrp2 ready_p clk vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xrp3 ready_p armed vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xrp4 ready_b ready ready_p vdd sg13_lv_pmos w=0.15u l=0.5u
xrbn ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xrbp ready ready_b vdd vdd sg13_lv_pmos w=0.5u l=0.3u

* STARTED LATCH
* Set only while done is low, so that a done left high at power-up cannot pass for the first race.
xtn1 started sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xtn2 started started_b started_n vss sg13_lv_nmos w=0.15u l=0.13u
xtn3 started_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u
xtn4 started_n ready_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xtn5 started_n done vss vss sg13_lv_nmos w=0.15u l=0.13u
xtp1 started_p sleep vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xtp2 started started_b started_p vdd sg13_lv_pmos w=0.3u l=0.13u
xtp3 started_q clk started_p vdd sg13_lv_pmos w=0.3u l=0.13u
xtp4 started_r ready_b started_q vdd sg13_lv_pmos w=0.3u l=0.13u
xtp5 started done started_r vdd sg13_lv_pmos w=0.3u l=0.13u
xtbn started_b started vss vss sg13_lv_nmos w=0.15u l=0.13u
xtbp started_b started vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* VALID LATCH
* The valid path is wider than the other outputs because it sets the wake time.
xvn1 valid_latch_b sleep_b valid_latch_n vss sg13_lv_nmos w=0.45u l=0.13u
xvn2 valid_latch_n done valid_latch_m vss sg13_lv_nmos w=0.45u l=0.13u
xvn3 valid_latch_m started vss vss sg13_lv_nmos w=0.45u l=0.13u
xvn4 valid_latch_n valid_latch vss vss sg13_lv_nmos w=0.15u l=0.13u
xvp1 valid_latch_b sleep_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xvp2 valid_latch_p done vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xvp3 valid_latch_p started vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xvp4 valid_latch_b valid_latch valid_latch_p vdd sg13_lv_pmos w=0.15u l=0.5u
xvbn valid_latch valid_latch_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xvbp valid_latch valid_latch_b vdd vdd sg13_lv_pmos w=0.5u l=0.3u

* OUTPUT ISOLATION
* The response and flag gates are wider than the valid gate, so that both pins reach their
* full level before the gated valid flip-flop raises valid from the same done (a flip-flop that
* already holds 1 lets valid rise first; valid is not a strobe). With equal gates the response
* pin still lagged valid by 70 to 90 ps.
xion1 response_nand response_gated response_isolate vss sg13_lv_nmos w=0.6u l=0.13u
xion2 response_isolate sleep_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xiop1 response_nand response_gated vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xiop2 response_nand sleep_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xion response response_nand vss vss sg13_lv_nmos w=0.9u l=0.13u
xiop response response_nand vdd vdd sg13_lv_pmos w=2u l=0.3u

xifn1 flag_nand flag_gated flag_isolate vss sg13_lv_nmos w=0.6u l=0.13u
xifn2 flag_isolate sleep_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xifp1 flag_nand flag_gated vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xifp2 flag_nand sleep_b vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xifon flag flag_nand vss vss sg13_lv_nmos w=0.9u l=0.13u
xifop flag flag_nand vdd vdd sg13_lv_pmos w=2u l=0.3u

xivn1 valid_nand valid_gated valid_isolate vss sg13_lv_nmos w=0.5u l=0.13u
xivn2 valid_isolate valid_latch vss vss sg13_lv_nmos w=0.5u l=0.13u
xivp1 valid_nand valid_gated vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xivp2 valid_nand valid_latch vdd vdd sg13_lv_pmos w=0.15u l=0.3u
* The valid pin's pull-up is the weakest of the three outputs, so that on a wake from a collapsed
* rail valid rises after response and flag at every corner. At the hot crossings the always-on
* valid latch, not the gated valid flip-flop, sets the edge, so the margin is kept here. Two
* long-channel inverters in front of it did the same but raised the sleep current at the fast
* corner from 13 to 20 nA.
xivon valid valid_nand vss vss sg13_lv_nmos w=0.5u l=0.13u
xivop valid valid_nand vdd vdd sg13_lv_pmos w=0.3u l=0.3u

* WIRE LOADS, ESTIMATED
cwready ready vss 2f
cwsleep sleep_b vss 2f
cwheader header_gate vss 5f
cwresponse response vss 3f
cwflag flag vss 3f
cwvalid valid vss 3f
.ends
