* spc: spacing comparator, interval a to m against m to b, chopped, with an input swap

.subckt spc a m b swap spc_rst spc_strobe spc_out pd vdd vss

* reset, enable and order
Xrequest_inv spc_rst request_n vdd vss spc_inv
Xpd_inv pd pd_n vdd vss spc_inv
Xswap_inv swap swap_n vdd vss spc_inv

* input swap and chop
* The muxes exchange the two intervals between the legs when cross = swap xor chop is high.
* chop is the window counter's first bit, so it toggles just after every rise of b, once both
* pulses have ended and while a, m and b are all still high, so a mux that switches passes no
* edge. Clocked on the fall of a, it switched at ss while the sense outputs were still falling
* (their high time is about 64% of the period), and the glitches reversed the comparator. The external swap then exchanges what reaches each cap,
* and the chop exchanges the legs a cap is fed through, cycle by cycle.
Xmux_ae a m cross cross_n in_ae vdd vss spc_mux     ; leg A early: a, or m crossed
Xmux_al m b cross cross_n in_al vdd vss spc_mux     ; leg A late: m, or b crossed
Xmux_be m a cross cross_n in_be vdd vss spc_mux     ; leg B early: m, or a crossed
Xmux_bl b m cross cross_n in_bl vdd vss spc_mux     ; leg B late: b, or m crossed

* Two more muxes give a and b the load and the select kicks of m: four gate inputs, two of them
* on into one slice each. The one on b clocks the window counter.
Xmux_clock b b cross cross_n in_clock vdd vss spc_mux
Xmux_dummy a a cross cross_n in_dummy vdd vss spc_mux

* cross = swap xor chop, from the counter's two outputs
* cross and cross_n each have their own mux and strong inverter. Through a chain of small
* inverters at ss, cross_n settled only 160 ps before the next rise of a, so the leg whose
* transmission gates had just turned on got a slow early edge and a short pulse.
Xcross_mux count0_n count0 swap swap_n cross_pre vdd vss spc_mux
Xcross_n_mux count0 count0_n swap swap_n cross_n_pre vdd vss spc_mux
Xcross_inv cross_pre cross vdd vss spc_inv_strong
Xcross_n_inv cross_n_pre cross_n vdd vss spc_inv_strong

* chop drive, break-before-make
* With both pairs on at once the two caps were tied together for about 80 ps at every other
* toggle and lost a third of their spread.
Xchop_nor count0_n chop_n chop vdd vss spc_nor2
Xchop_n_nor count0 chop chop_n vdd vss spc_nor2

* slices, one NAND input on every mux
* a always feeds an early slice and b a late one, and m one of each. The clock slice on b and
* the dummy slice on a are NAND inputs like every other slice, so the four gate inputs on each
* of a, m and b stay alike.
Xearly_a in_ae rst_n early_a vdd vss spc_nand2
Xlate_a in_al rst_n late_a_n vdd vss spc_nand2
Xlate_a_inv late_a_n late_a vdd vss spc_inv
Xearly_b in_be rst_n early_b vdd vss spc_nand2
Xlate_b in_bl rst_n late_b_n vdd vss spc_nand2
Xlate_b_inv late_b_n late_b vdd vss spc_inv
Xclock in_clock vdd clock_n vdd vss spc_nand2
Xclock_rise clock_n rise_clock vdd vss spc_inv
Xclock_gate clock_n vdd clock vdd vss spc_nand2                 ; no longer gated, so clk_count follows b in reset too
Xclock_delay clock clock_d_n vdd vss spc_inv
Xclock_buf clock_d_n clk_count vdd vss spc_inv
Xdummy in_dummy rst_n dummy vdd vss spc_nand2
Xdummy_load dummy vdd vss spc_legload
XCW1 clk_count vss cparasitic c=2f

* release retiming
* spc_rst comes from the logic's clock and may fall at any point of b's period. A release close
* to a rise of b once gave clk_count a runt that some window flops took and others missed, so the
* internal reset rst_n now lets go only at a fall of b. The first flop samples on the rise of b and
* has the whole high time of b to settle before the second samples it on the fall. The next rise
* of b then opens the window, one period later than an unretimed release would.
Xsync_rise armed armed_n rise_clock vdd request_n vdd vss sg13g2_dfrbp_1
Xsync_fall released hold clock_n armed request_n vdd vss sg13g2_dfrbp_1
Xhold_inv hold rst_n vdd vss spc_inv_strong                  ; 12 loads, and it must rise well before the next rise of b

* integration window
* The window opens and closes just after the rise of b, when both pulses of the cycle have
* ended, so every integration holds exactly 8 whole pulse pairs. count0 stops once seen is
* set, after its eighth toggle, so the chop holds still from the last pair to the strobe.
Xrun run run_n clk_count vdd rst_n vdd vss sg13g2_dfrbp_1
Xcount0 count0 count0_n clk_count count0_next rst_n vdd vss sg13g2_dfrbp_1
Xcount0_hold count0_n count0 seen seen_n count0_next vdd vss spc_mux
Xcount1 count1 count1_n count0_n count1_n rst_n vdd vss sg13g2_dfrbp_1
Xcount2 count2 count2_n count1_n count2_n rst_n vdd vss sg13g2_dfrbp_1
Xseen seen seen_n count2_n vdd rst_n vdd vss sg13g2_dfrbp_1
Xstop stop stop_n clk_count seen rst_n vdd vss sg13g2_dfrbp_1
Xwindow run stop_n window_n vdd vss spc_nand2
XCW2 window_n vss cparasitic c=2f

* pulse legs
* Leg A feeds cap_a with chop low and cap_b with chop high, and leg B the other way round, so
* each cap takes its interval through both legs and both sources in turn.
Xleg_a early_a late_a window_n source_a chop chop_n cap_a cap_b vdd vss spc_leg
Xleg_b early_b late_b window_n source_b chop chop_n cap_b cap_a vdd vss spc_leg

* mirror reference
Xbias pd_n bias_p vdd vss spc_bias

* matched sources
XMsource_a mirror_a bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1
XMsource_b mirror_b bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1

* cascodes, gates on ground
* They hold the sources' large drains one gate-source voltage above ground, so the steering node
* that the dump empties after every pulse carries only small junctions and the caps lose less to it.
XMcascode_a source_a vss mirror_a vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; two fingers share one small drain
XMcascode_b source_b vss mirror_b vdd sg13_lv_pmos w=4u l=0.13u ng=2

* integrating caps
XCa cap_a vss cap_cmim w=7.2u l=7.2u                        ; about 80 fF, 0.15 to 0.35 V after 8 pulses
XCb cap_b vss cap_cmim w=7.2u l=7.2u
XMclear_a cap_a hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMclear_b cap_b hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCW3 cap_a vss cparasitic c=2f
XCW4 cap_b vss cparasitic c=2f

* strobed comparator
Xstrobe_inv spc_strobe strobe_n vdd vss spc_inv
Xdecide cap_a cap_b strobe_n decide_a decide_b bias_p vdd vss spc_decide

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


* rppd referenced mirror, cut by pd only
.subckt spc_bias pd_n bias_p vdd vss
* The reference stays on through reset and only pd cuts it. Cut in reset, the mirror gate
* took 20 to 30 ns to settle after each release and gave the later leg more charge.
XMref bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=4u ng=1     ; same device as the sources
XRref bias_p ref_off vss rppd w=0.5u l=36u                  ; about 18 kohm sets 20 uA
XMref_on ref_off pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 150 ohm in series, under 1 percent of the current
XMref_off bias_p pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pd: sources off
XCbias vdd bias_p vdd vdd sg13_lv_pmos w=40u l=10u ng=1      ; about 3.2 pF holds bias_p against the legs' switching kicks
.ends spc_bias


* preamplifier and latch
* The latch alone read 4 to 7 mV rms, about 5 ps of interval difference. The preamplifier's
* gain divides the latch's offset, and its own wide pair sets what is left.
.subckt spc_decide in_a in_b clock_n out_a out_b bias_p vdd vss
XMtail tail bias_p vdd vdd sg13_lv_pmos w=4u l=4u ng=1          ; 10 uA, half a source
XMin_a amp_b in_a tail vdd sg13_lv_pmos w=20u l=0.5u ng=4       ; wide, for gain near weak inversion; 10 um2 keeps the offset near 1 mV
XMin_b amp_a in_b tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
XRload_a amp_a vss vss rppd w=0.5u l=115u                        ; about 60 kohm, 0.3 V at 5 uA
XRload_b amp_b vss vss rppd w=0.5u l=115u
Xlatch amp_a amp_b clock_n out_a out_b vdd vss spc_latch
.ends spc_decide


.subckt spc_inv a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; 2:1 for even edges
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends spc_inv


.subckt spc_inv_strong a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2              ; drives 18 um of mux gates
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends spc_inv_strong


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
.subckt spc_leg early late window_n source chop chop_n cap_keep cap_cross vdd vss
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
XMsteer source steer steered vss sg13_lv_nmos w=1u l=0.13u ng=1   ; small to keep the source node light
XMdump source dump vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* chop pair
* It switches between pulses only, so it carries no timing and its mismatch adds a series resistance.
XMkeep steered chop_n cap_keep vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcross steered chop cap_cross vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends spc_leg


* PMOS input StrongARM, inputs sit between ground and about 0.5 V
.subckt spc_latch in_a in_b clock_n out_a out_b vdd vss
XMtail tail clock_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMin_a drain_a in_a tail vdd sg13_lv_pmos w=2u l=0.26u ng=1  ; small, to keep the kickback on the preamplifier low
XMin_b drain_b in_b tail vdd sg13_lv_pmos w=2u l=0.26u ng=1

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
