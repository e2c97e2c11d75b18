* spc: spacing comparator, interval a to m against m to b, with an input swap

.subckt spc a m b swap spc_rst spc_strobe spc_out pd vdd vss

* reset, enable and order
Xrst_inv spc_rst rst_n vdd vss spc_inv
Xpd_inv pd pd_n vdd vss spc_inv
Xswap_inv swap swap_n vdd vss spc_inv

* input swap
* The swap sits ahead of every slice, so each slice, leg, source, cap and the latch weighs
* a to m in one order and m to b in the other, and their mismatch cancels between the two
* decisions. Only the transmission gates are in one order's path alone.
Xmux_ae a m swap swap_n in_ae vdd vss spc_mux     ; leg A early: a, or m swapped
Xmux_al m b swap swap_n in_al vdd vss spc_mux     ; leg A late: m, or b swapped
Xmux_be m a swap swap_n in_be vdd vss spc_mux     ; leg B early: m, or a swapped
Xmux_bl b m swap swap_n in_bl vdd vss spc_mux     ; leg B late: b, or m swapped

* Two more muxes give a and b the load of m in both orders: four gate inputs, two of them
* on into one slice each. The one on a clocks the window counter.
Xmux_clock a a swap swap_n in_clock vdd vss spc_mux
Xmux_dummy b b swap swap_n in_dummy vdd vss spc_mux

* slices, one NAND input on every mux
* a always feeds an early slice and b a late one, and m one of each, so the clock slice on a
* copies a late slice and the dummy slice on b an early one. Every input then carries one early
* and one late slice in both orders.
Xearly_a in_ae rst_n early_a vdd vss spc_nand2
Xlate_a in_al rst_n late_a_n vdd vss spc_nand2
Xlate_a_inv late_a_n late_a vdd vss spc_inv
Xearly_b in_be rst_n early_b vdd vss spc_nand2
Xlate_b in_bl rst_n late_b_n vdd vss spc_nand2
Xlate_b_inv late_b_n late_b vdd vss spc_inv
Xclock in_clock rst_n clock_n vdd vss spc_nand2
Xclock_inv clock_n clock vdd vss spc_inv
Xclock_buf clock clk_count vdd vss spc_inv
Xdummy in_dummy rst_n dummy vdd vss spc_nand2
Xdummy_load dummy vdd vss spc_legload
XCW1 clk_count vss cparasitic c=2f

* integration window
* The window opens and closes on the falling edge of a, half a period away from both
* pulses, so every integration holds exactly 8 whole pulse pairs.
Xrun run run_n clk_count vdd rst_n vdd vss sg13g2_dfrbp_1
Xcount0 count0 count0_n clk_count count0_n rst_n vdd vss sg13g2_dfrbp_1
Xcount1 count1 count1_n count0_n count1_n rst_n vdd vss sg13g2_dfrbp_1
Xcount2 count2 count2_n count1_n count2_n rst_n vdd vss sg13g2_dfrbp_1
Xseen seen seen_n count2_n vdd rst_n vdd vss sg13g2_dfrbp_1
Xstop stop stop_n clk_count seen rst_n vdd vss sg13g2_dfrbp_1
Xwindow run stop_n window_n vdd vss spc_nand2
XCW2 window_n vss cparasitic c=2f

* pulse legs
Xleg_a early_a late_a window_n source_a cap_a vdd vss spc_leg
Xleg_b early_b late_b window_n source_b cap_b vdd vss spc_leg

* rppd referenced mirror
* The reference stays on through reset and only pd cuts it. Cut in reset, the mirror gate
* took 20 to 30 ns to settle after each release and gave the later leg more charge.
XMref bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1     ; same device as the sources
XRref bias_p ref_off vss rppd w=0.5u l=36u                  ; about 18 kohm sets 20 uA
XMref_on ref_off pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 150 ohm in series, under 1 percent of the current
XMref_off bias_p pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd: sources off
XCbias vdd bias_p vdd vdd sg13_lv_pmos w=40u l=10u ng=1      ; about 3.2 pF holds bias_p against the legs' switching kicks

* matched sources
XMsource_a source_a bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XMsource_b source_b bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1

* integrating caps
XCa cap_a vss cap_cmim w=7.2u l=7.2u                        ; about 80 fF, 0.2 to 0.35 V after 8 pulses
XCb cap_b vss cap_cmim w=7.2u l=7.2u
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


* gate load of one leg input
.subckt spc_legload in vdd vss
XMp vdd in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMn vss in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCW1 in vss cparasitic c=1f
.ends spc_legload


.subckt spc_nor2 a b y vdd vss
XMpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              ; stacked, so twice the inverter
XMpb y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends spc_nor2


.subckt spc_nand2 a b y vdd vss
XMpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1              ; stacked, so twice the inverter
XMnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends spc_nand2


* two transmission gates, in0 passed with sel low
.subckt spc_mux in0 in1 sel sel_n out vdd vss
XMn0 in0 sel_n out vss sg13_lv_nmos w=1u l=0.13u ng=1       ; about 1 kohm with its pair into 3 fF
XMp0 in0 sel out vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMn1 in1 sel out vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp1 in1 sel_n out vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCW1 out vss cparasitic c=1f
.ends spc_mux


* one pulse leg: NOR3 forms the pulse, which steers the source into the cap or to ground
.subckt spc_leg early late window_n source cap vdd vss
XMpw p1 window_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; three in series
XMpl p2 late p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMpe pulse early p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1        ; early device next to the output
XMnw pulse window_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnl pulse late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMne pulse early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCW1 early vss cparasitic c=1f
XCW2 late vss cparasitic c=1f

* break-before-make drive
* The steer gate rises only after the dump gate has fallen, and the dump gate rises only after
* the steer gate has fallen. With both switches on at once the cap was shorted to ground at every
* pulse edge and lost a share of its charge each cycle.
Xpulse_inv pulse pulse_n vdd vss spc_inv
Xsteer_nor pulse_n dump steer vdd vss spc_nor2
Xdump_nor pulse steer dump vdd vss spc_nor2

* steering pair
* Both switches work in triode, so the source node follows the cap or ground and
* the switch threshold mismatch hardly moves the charge per pulse.
XMsteer source steer cap vss sg13_lv_nmos w=1u l=0.13u ng=1   ; small to keep the source node light
XMdump source dump vss vss sg13_lv_nmos w=1u l=0.13u ng=1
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
