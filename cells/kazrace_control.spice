.subckt kazrace_control clk ready response_core flag_core done launch response_gated flag_gated valid_gated vdd vss

* CLOCK BUFFER
xclkn clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xclkp clk_b clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* LAUNCH DRIVER
* Launch feeds both inputs of stage 0, four switches and the two inverters behind them,
* so its inverter is twice a stage's restoring inverter.
xlan1 launch_b clk_b launch_mid vss sg13_lv_nmos w=2u l=0.13u
xlan2 launch_mid ready vss vss sg13_lv_nmos w=2u l=0.13u
xlap1 launch_b clk_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xlap2 launch_b ready vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xlain launch launch_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xlaip launch launch_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2

* REGISTER CLOCK
xdbn done_b done vss vss sg13_lv_nmos w=0.3u l=0.13u
xdbp done_b done vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xdln done_local done_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xdlp done_local done_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* RESPONSE FLIP-FLOP
xrmn response_core done_b response_master vss sg13_lv_nmos w=0.3u l=0.13u
xrmp response_core done_local response_master vdd sg13_lv_pmos w=0.3u l=0.13u
xrin response_master_b response_master vss vss sg13_lv_nmos w=0.3u l=0.13u
xrip response_master_b response_master vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrkp1 response_keep_p response_master_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xrkp2 response_master done_b response_keep_p vdd sg13_lv_pmos w=0.15u l=0.13u
xrkn2 response_master done_local response_keep_n vss sg13_lv_nmos w=0.15u l=0.13u
xrkn1 response_keep_n response_master_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xrsn response_master_b done_local response_slave vss sg13_lv_nmos w=0.3u l=0.13u
xrsp response_master_b done_b response_slave vdd sg13_lv_pmos w=0.3u l=0.13u
xron response_gated response_slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xrop response_gated response_slave vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrhp1 response_hold_p response_gated vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xrhp2 response_slave done_local response_hold_p vdd sg13_lv_pmos w=0.15u l=0.13u
xrhn2 response_slave done_b response_hold_n vss sg13_lv_nmos w=0.15u l=0.13u
xrhn1 response_hold_n response_gated vss vss sg13_lv_nmos w=0.15u l=0.13u

* FLAG FLIP-FLOP
xfmn flag_core done_b flag_master vss sg13_lv_nmos w=0.3u l=0.13u
xfmp flag_core done_local flag_master vdd sg13_lv_pmos w=0.3u l=0.13u
xfin flag_master_b flag_master vss vss sg13_lv_nmos w=0.3u l=0.13u
xfip flag_master_b flag_master vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xfkp1 flag_keep_p flag_master_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xfkp2 flag_master done_b flag_keep_p vdd sg13_lv_pmos w=0.15u l=0.13u
xfkn2 flag_master done_local flag_keep_n vss sg13_lv_nmos w=0.15u l=0.13u
xfkn1 flag_keep_n flag_master_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xfsn flag_master_b done_local flag_slave vss sg13_lv_nmos w=0.3u l=0.13u
xfsp flag_master_b done_b flag_slave vdd sg13_lv_pmos w=0.3u l=0.13u
xfon flag_gated flag_slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xfop flag_gated flag_slave vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xfhp1 flag_hold_p flag_gated vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xfhp2 flag_slave done_local flag_hold_p vdd sg13_lv_pmos w=0.15u l=0.13u
xfhn2 flag_slave done_b flag_hold_n vss sg13_lv_nmos w=0.15u l=0.13u
xfhn1 flag_hold_n flag_gated vss vss sg13_lv_nmos w=0.15u l=0.13u

* VALID FLIP-FLOP
* Its data input is always 1, so the master stage is left out and the slave is loaded through an nMOS alone.
* It is clocked by done through six long-channel inverters, so that on a wake with the flip-flop
* clear valid reaches the pin after response and flag at every corner and crossing. It is not
* cleared by sleep, and when it holds 1 the always-on valid latch alone sets valid's edge, a few
* tens of ps after done. Four inverters of 0.3 um left the response pin
* mid-rail as valid rose at the hot crossings.
xvd1n valid_clock1 done_local vss vss sg13_lv_nmos w=0.3u l=0.5u
xvd1p valid_clock1 done_local vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xvd2n valid_clock2 valid_clock1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xvd2p valid_clock2 valid_clock1 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xvd3n valid_clock3 valid_clock2 vss vss sg13_lv_nmos w=0.3u l=0.5u
xvd3p valid_clock3 valid_clock2 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xvd4n valid_clock4 valid_clock3 vss vss sg13_lv_nmos w=0.3u l=0.5u
xvd4p valid_clock4 valid_clock3 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xvd5n valid_clock_b valid_clock4 vss vss sg13_lv_nmos w=0.3u l=0.5u
xvd5p valid_clock_b valid_clock4 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xvd6n valid_clock valid_clock_b vss vss sg13_lv_nmos w=0.3u l=0.5u
xvd6p valid_clock valid_clock_b vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xvsn valid_slave valid_clock vss vss sg13_lv_nmos w=0.3u l=0.13u
xvon valid_gated valid_slave vss vss sg13_lv_nmos w=0.3u l=0.13u
xvop valid_gated valid_slave vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xvhp1 valid_hold_p valid_gated vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xvhp2 valid_slave valid_clock valid_hold_p vdd sg13_lv_pmos w=0.15u l=0.13u
xvhn2 valid_slave valid_clock_b valid_hold_n vss sg13_lv_nmos w=0.15u l=0.13u
xvhn1 valid_hold_n valid_gated vss vss sg13_lv_nmos w=0.15u l=0.13u

* WIRE LOADS, ESTIMATED
cwlaunch launch vss 4f
cwclk clk_b vss 1f
cwdone done_local vss 1f
cwresponse response_gated vss 1f
cwflag flag_gated vss 1f
cwvalid valid_gated vss 1f
.ends
