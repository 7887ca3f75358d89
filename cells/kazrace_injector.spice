.subckt kazrace_injector node code0 code1 code2 code3 code4 vdd vss

* CODE DRIVERS
* Both switch gates are driven locally. Each code line carries some 20 fF of wiring, so a driver
* must settle it well before a race and hold it while the node edge couples in through the
* switches: minimum drivers on bits 0 and 1 left those lines moving at the race and put errors of
* up to 10 ps into single steps at ss, 1.08 V, 85 C on the extracted core.
xcn0 code0_b code0 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcp0 code0_b code0 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xtn0 code0_t code0_b vss vss sg13_lv_nmos w=2.4u l=0.13u
xtp0 code0_t code0_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xcn1 code1_b code1 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcp1 code1_b code1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xtn1 code1_t code1_b vss vss sg13_lv_nmos w=2.4u l=0.13u
xtp1 code1_t code1_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xcn2 code2_b code2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcp2 code2_b code2 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xtn2 code2_t code2_b vss vss sg13_lv_nmos w=2.4u l=0.13u
xtp2 code2_t code2_b vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xcn3 code3_b code3 vss vss sg13_lv_nmos w=4.8u l=0.13u
xcp3 code3_b code3 vdd vdd sg13_lv_pmos w=7.2u l=0.13u
xtn3 code3_t code3_b vss vss sg13_lv_nmos w=4.8u l=0.13u
xtp3 code3_t code3_b vdd vdd sg13_lv_pmos w=7.2u l=0.13u
xcn4 code4_b code4 vss vss sg13_lv_nmos w=4.8u l=0.13u
xcp4 code4_b code4 vdd vdd sg13_lv_pmos w=7.2u l=0.13u
xtn4 code4_t code4_b vss vss sg13_lv_nmos w=4.8u l=0.13u
xtp4 code4_t code4_b vdd vdd sg13_lv_pmos w=7.2u l=0.13u

* UNITS
* Each unit is a transmission gate and a 0.25 um square nMOS gate capacitor. The step grows with
* the code, as each unit slows an edge already slowed by the others, and the largest step is at
* ss, 1.08 V, 85 C. On the extracted core the capacitor node carries about 1 fF of wiring and the
* capacitor is near threshold at the node's mid-point, so the capacitor sets only part of the step:
* with codes set 1.2 ns ahead, a 0.4 um one gave 4.4 ps there and 0.25 um gives 3.5 ps. A 0.3 um
* capacitor behind a wider switch gave two reversals at the fast corner, so the switch stays at 0.3 um.

* BIT 0
xsn0 node code0_t cap0 vss sg13_lv_nmos w=0.3u l=0.13u
xsp0 node code0_b cap0 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap0 vss cap0 vss vss sg13_lv_nmos w=0.25u l=0.25u

* BIT 1
xsn1 node code1_t cap1 vss sg13_lv_nmos w=0.3u l=0.13u
xsp1 node code1_b cap1 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap1 vss cap1 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn2 node code1_t cap2 vss sg13_lv_nmos w=0.3u l=0.13u
xsp2 node code1_b cap2 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap2 vss cap2 vss vss sg13_lv_nmos w=0.25u l=0.25u

* BIT 2
xsn3 node code2_t cap3 vss sg13_lv_nmos w=0.3u l=0.13u
xsp3 node code2_b cap3 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap3 vss cap3 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn4 node code2_t cap4 vss sg13_lv_nmos w=0.3u l=0.13u
xsp4 node code2_b cap4 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap4 vss cap4 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn5 node code2_t cap5 vss sg13_lv_nmos w=0.3u l=0.13u
xsp5 node code2_b cap5 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap5 vss cap5 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn6 node code2_t cap6 vss sg13_lv_nmos w=0.3u l=0.13u
xsp6 node code2_b cap6 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap6 vss cap6 vss vss sg13_lv_nmos w=0.25u l=0.25u

* BIT 3
xsn7 node code3_t cap7 vss sg13_lv_nmos w=0.3u l=0.13u
xsp7 node code3_b cap7 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap7 vss cap7 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn8 node code3_t cap8 vss sg13_lv_nmos w=0.3u l=0.13u
xsp8 node code3_b cap8 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap8 vss cap8 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn9 node code3_t cap9 vss sg13_lv_nmos w=0.3u l=0.13u
xsp9 node code3_b cap9 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap9 vss cap9 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn10 node code3_t cap10 vss sg13_lv_nmos w=0.3u l=0.13u
xsp10 node code3_b cap10 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap10 vss cap10 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn11 node code3_t cap11 vss sg13_lv_nmos w=0.3u l=0.13u
xsp11 node code3_b cap11 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap11 vss cap11 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn12 node code3_t cap12 vss sg13_lv_nmos w=0.3u l=0.13u
xsp12 node code3_b cap12 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap12 vss cap12 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn13 node code3_t cap13 vss sg13_lv_nmos w=0.3u l=0.13u
xsp13 node code3_b cap13 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap13 vss cap13 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn14 node code3_t cap14 vss sg13_lv_nmos w=0.3u l=0.13u
xsp14 node code3_b cap14 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap14 vss cap14 vss vss sg13_lv_nmos w=0.25u l=0.25u

* BIT 4
xsn15 node code4_t cap15 vss sg13_lv_nmos w=0.3u l=0.13u
xsp15 node code4_b cap15 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap15 vss cap15 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn16 node code4_t cap16 vss sg13_lv_nmos w=0.3u l=0.13u
xsp16 node code4_b cap16 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap16 vss cap16 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn17 node code4_t cap17 vss sg13_lv_nmos w=0.3u l=0.13u
xsp17 node code4_b cap17 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap17 vss cap17 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn18 node code4_t cap18 vss sg13_lv_nmos w=0.3u l=0.13u
xsp18 node code4_b cap18 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap18 vss cap18 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn19 node code4_t cap19 vss sg13_lv_nmos w=0.3u l=0.13u
xsp19 node code4_b cap19 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap19 vss cap19 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn20 node code4_t cap20 vss sg13_lv_nmos w=0.3u l=0.13u
xsp20 node code4_b cap20 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap20 vss cap20 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn21 node code4_t cap21 vss sg13_lv_nmos w=0.3u l=0.13u
xsp21 node code4_b cap21 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap21 vss cap21 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn22 node code4_t cap22 vss sg13_lv_nmos w=0.3u l=0.13u
xsp22 node code4_b cap22 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap22 vss cap22 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn23 node code4_t cap23 vss sg13_lv_nmos w=0.3u l=0.13u
xsp23 node code4_b cap23 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap23 vss cap23 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn24 node code4_t cap24 vss sg13_lv_nmos w=0.3u l=0.13u
xsp24 node code4_b cap24 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap24 vss cap24 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn25 node code4_t cap25 vss sg13_lv_nmos w=0.3u l=0.13u
xsp25 node code4_b cap25 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap25 vss cap25 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn26 node code4_t cap26 vss sg13_lv_nmos w=0.3u l=0.13u
xsp26 node code4_b cap26 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap26 vss cap26 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn27 node code4_t cap27 vss sg13_lv_nmos w=0.3u l=0.13u
xsp27 node code4_b cap27 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap27 vss cap27 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn28 node code4_t cap28 vss sg13_lv_nmos w=0.3u l=0.13u
xsp28 node code4_b cap28 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap28 vss cap28 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn29 node code4_t cap29 vss sg13_lv_nmos w=0.3u l=0.13u
xsp29 node code4_b cap29 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap29 vss cap29 vss vss sg13_lv_nmos w=0.25u l=0.25u
xsn30 node code4_t cap30 vss sg13_lv_nmos w=0.3u l=0.13u
xsp30 node code4_b cap30 vdd sg13_lv_pmos w=0.3u l=0.13u
xcap30 vss cap30 vss vss sg13_lv_nmos w=0.25u l=0.25u

.ends
