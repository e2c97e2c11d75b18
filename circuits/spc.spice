* spc: spacing comparator, interval ph0-ph2 against ph2-ph4

.subckt spc ph0 ph2 ph4 spc_rst spc_strobe spc_out pd vdd vss

* reset and enable
Xrst_inv spc_rst rst_n vdd vss spc_inv
Xpd_inv pd pd_n vdd vss spc_inv

* phase inputs, one identical slice each
Xin0 ph0 rst_n early0 late0 vdd vss spc_slice
Xin2 ph2 rst_n early2 late2 vdd vss spc_slice
Xin4 ph4 rst_n early4 late4 vdd vss spc_slice
Xclock_inv late0 clk_count vdd vss spc_inv
XCW1 clk_count vss cparasitic c=2f

* integration window
* The window opens and closes on the falling edge of ph0, half a period away from
* both pulses, so every integration holds exactly 16 whole pulse pairs.
Xrun run run_n clk_count vdd rst_n vdd vss sg13g2_dfrbp_1
Xcount0 count0 count0_n clk_count count0_n rst_n vdd vss sg13g2_dfrbp_1
Xcount1 count1 count1_n count0_n count1_n rst_n vdd vss sg13g2_dfrbp_1
Xcount2 count2 count2_n count1_n count2_n rst_n vdd vss sg13g2_dfrbp_1
Xcount3 count3 count3_n count2_n count3_n rst_n vdd vss sg13g2_dfrbp_1
Xcount4 count4 count4_n count3_n count4_n rst_n vdd vss sg13g2_dfrbp_1
Xseen seen seen_n count4 vdd rst_n vdd vss sg13g2_dfrbp_1
Xstop stop stop_n clk_count seen rst_n vdd vss sg13g2_dfrbp_1
Xwindow run stop_n window_n vdd vss spc_nand2
XCW2 window_n vss cparasitic c=2f

* pulse legs, the third one is a load dummy for early4 and late0
Xleg_a early0 late2 window_n source_a cap_a vdd vss spc_leg
Xleg_b early2 late4 window_n source_b cap_b vdd vss spc_leg
Xleg_dummy early4 late0 window_n vss vss vdd vss spc_leg

* rppd referenced mirror
* The reference stays on through reset and only pd cuts it. Cut in reset, the mirror gate
* took 20 to 30 ns to settle after each release, most of a 16-cycle window, and the rising
* current gave leg b, which integrates later in every cycle, more charge than leg a.
XMref bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1     ; same device as the sources
XRref bias_p ref_off vss rppd w=0.5u l=36u                  ; about 18 kohm sets 20 uA
XMref_on ref_off pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 150 ohm in series, under 1 percent of the current
XMref_off bias_p pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd: sources off
XCbias vdd bias_p vdd vdd sg13_lv_pmos w=40u l=10u ng=1      ; about 3.2 pF holds bias_p against the legs' switching kicks

* matched sources
XMsource_a source_a bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1  ; 32 um2 holds mismatch near 0.2 percent
XMsource_b source_b bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1  ; 32 um2 holds mismatch near 0.2 percent

* integrating caps
XCa cap_a vss cap_cmim w=8.8u l=8.8u                        ; about 120 fF, sets 1.4 mV/ps over 16 cycles
XCb cap_b vss cap_cmim w=8.8u l=8.8u                        ; about 120 fF, matched to XCa
XMclear_a cap_a spc_rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMclear_b cap_b spc_rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCW3 cap_a vss cparasitic c=2f
XCW4 cap_b vss cparasitic c=2f

* strobed comparator
Xstrobe_inv spc_strobe strobe_n vdd vss spc_inv
Xlatch cap_a cap_b strobe_n decide_a decide_b vdd vss spc_latch

* result hold
* Inverters sit between the latch and the set-reset pair so the latch outputs
* see the same load whatever the held state is.
Xbuf_a decide_a set_n vdd vss spc_inv
Xbuf_b decide_b clear_n vdd vss spc_inv
Xhold_a set_n held_b held_a vdd vss spc_nand2
Xhold_b clear_n held_a held_b vdd vss spc_nand2
Xout_inv held_a spc_out vdd vss spc_inv
XCW5 spc_out vss cparasitic c=2f

.ends spc


.subckt spc_inv a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; 2:1 for even edges
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends spc_inv


.subckt spc_nand2 a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1              ; stacked, so twice the inverter
XMnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends spc_nand2


* one phase input: separate gates for the early and late edges
* The late copy does not hang off the early node. Otherwise the dummy leg, whose
* output stays low when early4 falls, would slow late4 against late2 by about 6 ps.
.subckt spc_slice phase enable early late vdd vss
Xearly phase enable early vdd vss spc_nand2
Xlate_nand phase enable late_n vdd vss spc_nand2
Xlate late_n late vdd vss spc_inv
XCW1 early vss cparasitic c=1f
XCW2 late vss cparasitic c=1f
.ends spc_slice


* one pulse leg: NOR3 forms the pulse, which steers the source into the cap or to ground
.subckt spc_leg early late window_n source cap vdd vss
XMpw p1 window_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; three in series
XMpl p2 late p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMpe pulse early p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1        ; early device next to the output
XMnw pulse window_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnl pulse late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMne pulse early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xpulse_inv pulse pulse_n vdd vss spc_inv

* steering pair
* Both switches work in triode, so the source node follows the cap or ground and
* the switch threshold mismatch hardly moves the charge per pulse.
XMsteer source pulse cap vss sg13_lv_nmos w=1u l=0.13u ng=1   ; small to keep the source node light
XMdump source pulse_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends spc_leg


* PMOS input StrongARM, inputs sit between ground and about 0.5 V
.subckt spc_latch in_a in_b clock_n out_a out_b vdd vss
XMtail tail clock_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMin_a drain_a in_a tail vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; 4 um2 each keeps offset near 1 mV
XMin_b drain_b in_b tail vdd sg13_lv_pmos w=8u l=0.5u ng=2  ; 4 um2 each keeps offset near 1 mV

* cross-coupled pair
XMcp_a out_a out_b drain_a vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMcp_b out_b out_a drain_b vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMcn_a out_a out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcn_b out_b out_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reset to ground
XMrd_a drain_a clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrd_b drain_b clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMro_a out_a clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMro_b out_b clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends spc_latch
