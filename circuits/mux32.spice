* mux32: 32:1 phase select with glitch-free bypass switch
.subckt mux32 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ clk_bypass sel0 sel1 sel2 sel3 sel4 bypass pd out vdd vss

* tap routes
XCT0 tap0 vss cparasitic c=2f
XCT1 tap1 vss cparasitic c=2f
XCT2 tap2 vss cparasitic c=2f
XCT3 tap3 vss cparasitic c=2f
XCT4 tap4 vss cparasitic c=2f
XCT5 tap5 vss cparasitic c=2f
XCT6 tap6 vss cparasitic c=2f
XCT7 tap7 vss cparasitic c=2f
XCT8 tap8 vss cparasitic c=2f
XCT9 tap9 vss cparasitic c=2f
XCT10 tap10 vss cparasitic c=2f
XCT11 tap11 vss cparasitic c=2f
XCT12 tap12 vss cparasitic c=2f
XCT13 tap13 vss cparasitic c=2f
XCT14 tap14 vss cparasitic c=2f
XCT15 tap15 vss cparasitic c=2f
XCT16 tap16 vss cparasitic c=2f
XCT17 tap17 vss cparasitic c=2f
XCT18 tap18 vss cparasitic c=2f
XCT19 tap19 vss cparasitic c=2f
XCT20 tap20 vss cparasitic c=2f
XCT21 tap21 vss cparasitic c=2f
XCT22 tap22 vss cparasitic c=2f
XCT23 tap23 vss cparasitic c=2f
XCT24 tap24 vss cparasitic c=2f
XCT25 tap25 vss cparasitic c=2f
XCT26 tap26 vss cparasitic c=2f
XCT27 tap27 vss cparasitic c=2f
XCT28 tap28 vss cparasitic c=2f
XCT29 tap29 vss cparasitic c=2f
XCT30 tap30 vss cparasitic c=2f
XCT31 tap31 vss cparasitic c=2f

* select retiming
* sel0..sel4 arrive as Gray code from the logic's own flip-flops and are sampled as they are. A
* decoder here would glitch whenever two sel bits skew, and a sample taken in such a glitch picks
* a phase that is not adjacent for one cycle.
* The second stage is clocked by tree_clock, three inverters after the tree, so the tree
* switches soon after the selected phase falls, while the old and the new phase are both low. The
* first stage only resolves metastability and runs from a buffered copy to keep tree_clock light.
XS0 gray_sample0 gray_sample0_n sample_clock sel0 select_clear_n vdd vss sg13g2_dfrbp_1  ; one sel line changes a step
XS1 gray_sample1 gray_sample1_n sample_clock sel1 select_clear_n vdd vss sg13g2_dfrbp_1
XS2 gray_sample2 gray_sample2_n sample_clock sel2 select_clear_n vdd vss sg13g2_dfrbp_1
XS3 gray_sample3 gray_sample3_n sample_clock sel3 select_clear_n vdd vss sg13g2_dfrbp_1
XS4 gray_sample4 gray_sample4_n sample_clock sel4 select_clear_n vdd vss sg13g2_dfrbp_1  ; Gray and binary bit 4 agree
XR0 select0 select0_n tree_clock gray_sample0 select_clear_n vdd vss sg13g2_dfrbp_1
XR1 select1 select1_n tree_clock gray_sample1 select_clear_n vdd vss sg13g2_dfrbp_1
XR2 select2 select2_n tree_clock gray_sample2 select_clear_n vdd vss sg13g2_dfrbp_1
XR3 select3 select3_n tree_clock gray_sample3 select_clear_n vdd vss sg13g2_dfrbp_1
XR4 select4 select4_n tree_clock gray_sample4 select_clear_n vdd vss sg13g2_dfrbp_1
XCS0 select0 vss cparasitic c=4f
XCN0 select0_n vss cparasitic c=4f
XCS1 select1 vss cparasitic c=4f
XCN1 select1_n vss cparasitic c=4f
XCS2 select2 vss cparasitic c=2f
XCN2 select2_n vss cparasitic c=2f
XCS3 select3 vss cparasitic c=2f
XCN3 select3_n vss cparasitic c=2f
XCS4 select4 vss cparasitic c=2f
XCN4 select4_n vss cparasitic c=2f

* leaf groups
* Tap k sits at leaf k xor k/2, so a one-phase step of sel (31 to 0 included) moves exactly
* one select line and the tree never passes through a third phase while it switches.
XL0 tap0 tap1 tap3 tap2 group0 select0 select0_n select1 select1_n vdd vss mux32_group
XL1 tap7 tap6 tap4 tap5 group1 select0 select0_n select1 select1_n vdd vss mux32_group
XL2 tap15 tap14 tap12 tap13 group2 select0 select0_n select1 select1_n vdd vss mux32_group
XL3 tap8 tap9 tap11 tap10 group3 select0 select0_n select1 select1_n vdd vss mux32_group
XL4 tap31 tap30 tap28 tap29 group4 select0 select0_n select1 select1_n vdd vss mux32_group
XL5 tap24 tap25 tap27 tap26 group5 select0 select0_n select1 select1_n vdd vss mux32_group
XL6 tap16 tap17 tap19 tap18 group6 select0 select0_n select1 select1_n vdd vss mux32_group
XL7 tap23 tap22 tap20 tap21 group7 select0 select0_n select1 select1_n vdd vss mux32_group
XCG0 group0 vss cparasitic c=2f
XCG1 group1 vss cparasitic c=2f
XCG2 group2 vss cparasitic c=2f
XCG3 group3 vss cparasitic c=2f
XCG4 group4 vss cparasitic c=2f
XCG5 group5 vss cparasitic c=2f
XCG6 group6 vss cparasitic c=2f
XCG7 group7 vss cparasitic c=2f

* group tree
XT20 group0 group1 node2_0 select2 select2_n vdd vss mux32_pair wn=1u wp=1.5u  ; driven by group inverters
XT21 group2 group3 node2_1 select2 select2_n vdd vss mux32_pair wn=1u wp=1.5u
XT22 group4 group5 node2_2 select2 select2_n vdd vss mux32_pair wn=1u wp=1.5u
XT23 group6 group7 node2_3 select2 select2_n vdd vss mux32_pair wn=1u wp=1.5u
XT30 node2_0 node2_1 node3_0 select3 select3_n vdd vss mux32_pair wn=1u wp=1.5u
XT31 node2_2 node2_3 node3_1 select3 select3_n vdd vss mux32_pair wn=1u wp=1.5u
XT4 node3_0 node3_1 tree select4 select4_n vdd vss mux32_pair wn=1u wp=1.5u

* tree buffers
* The tree node rises through three pass gates more slowly than it falls, so its only load is a
* small inverter that trips low enough to give the high time back. Its weak pull-up makes it trip
* lower still and adds about 1.3% of high time at tt (1.8% at ss, 1.0% at ff), which the mux tap
* inverters lose on the phase nodes' slow edges. Correcting here rather than in obuf leaves the
* bypass duty alone. The flip-flop clock is
* buffered from tree_n rather than hung on the tree node. Each phase reaches the output gate
* through a nor2 with its own enable, so the idle source never switches a device of that gate.
XM1 tree_n tree vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1           ; p/n of 0.8 trips low, centres the duty
XM2 tree_n tree vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1           ; the tree node's only load
XM3 tree_gate tree_enable_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1       ; nor2 with XM25, XM4 and XM26
XM25 tree_phase tree_n tree_gate vdd sg13_lv_pmos w=3u l=0.13u ng=1      ; two in series, as a 1.5u pull-up
XM4 tree_phase tree_n vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1          ; p/n of 2
XM26 tree_phase tree_enable_n vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; holds tree_phase low while disabled
XM21 clock_n tree_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; light load on tree_n
XM22 clock_n tree_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; p/n of 2
XM23 tree_clock clock_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; clocks 6 flip-flops
XM24 tree_clock clock_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; p/n of 2 keeps the edges even
XCW1 tree vss cparasitic c=1f
XCW2 tree_clock vss cparasitic c=4f
XCW3 tree_phase vss cparasitic c=1f
XCW8 tree_n vss cparasitic c=1f
XCW9 clock_n vss cparasitic c=1f

* sample clock
XM17 sample_clock_n tree_clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; light load on tree_clock
XM18 sample_clock_n tree_clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; timing not critical
XM19 sample_clock sample_clock_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; clocks 6 flip-flops
XM20 sample_clock sample_clock_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; p/n of 2
XCW7 sample_clock vss cparasitic c=4f

* bypass buffers
XM5 bypass_clock_n clk_bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; small load on rx
XM6 bypass_clock_n clk_bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; also clocks 2 flip-flops
XM7 bypass_gate bypass_enable_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1          ; matches the tree_phase nor2
XM27 bypass_phase bypass_clock_n bypass_gate vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; matches XM25
XM8 bypass_phase bypass_clock_n vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1        ; matches XM4
XM28 bypass_phase bypass_enable_n vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1      ; holds bypass_phase low while disabled
XCW4 bypass_clock_n vss cparasitic c=2f
XCW5 bypass_phase vss cparasitic c=1f

* clock switch
* Each enable is set and cleared on the falling edge of its own clock (true polarity), and
* only after the other side has let go, so neither source can be cut short. A side asks only
* while both flip-flops of the other side are clear: with the enable alone, a bypass pulse
* that ended between the other side's hold and enable flip-flops left both sides enabled.
XQ0 bypass_n bypass vdd vss sg13g2_inv_1
XQ1 tree_request bypass bypass_hold bypass_enable vdd vss sg13g2_nor3_1
XQ2 tree_hold tree_hold_n sample_clock tree_request pd_n vdd vss sg13g2_dfrbp_1
XQ3 tree_enable tree_enable_n tree_clock tree_hold tree_clear_n vdd vss sg13g2_dfrbp_1
XQ4 bypass_request bypass_n tree_hold tree_enable vdd vss sg13g2_nor3_1
XQ5 bypass_hold bypass_hold_n bypass_clock_n bypass_request reset_n vdd vss sg13g2_dfrbp_1
XQ6 bypass_enable bypass_enable_n bypass_clock_n bypass_hold bypass_clear_n vdd vss sg13g2_dfrbp_1

* clears
* A powered-down line makes no edge to hand over on, so pd clears the tree side and the bypass
* side takes over on its own clock. tree_hold clears at once, and a line that still runs lets
* tree_enable go on its next fall. pd clears tree_enable itself only once pd has been high for
* the wait (about 27 ns; 19 at ff, 42 at ss) and tree_clock has held still for as long. A clear
* at the rise of pd raced the line: clk_ref restarting about 3 ns before pd sent its first edge
* through the tree as pd rose, and the clear cut that pulse to 142 ps at clk_out (ff). A line
* powered down passes its last slow edges within about 21 ns, up to 12 ns apart, so once pd has
* waited and the tree is still, no edge is left to cut.
* The select clears only once tree_enable is clear, so the tree never moves while enabled.
* The bypass side clears in the logic's reset (pd high, bypass low) in the same way: once the
* reset has lasted the wait and clk_bypass has held still for as long.
* Each clear releases at once, with the enable flip-flop's D still clear behind it.
XC1 pd_n pd vdd vss sg13g2_inv_1
XC2 reset pd_n bypass vdd vss sg13g2_nor2_1  ; pd and not bypass
XC3 reset_n reset vdd vss sg13g2_inv_1
XC4 tree_clock tree_quiet_n vdd vss mux32_quiet
XC9 pd pd_held_n vdd vss mux32_wait                       ; pd high for the wait
XC5 tree_clear_n pd_held_n tree_quiet_n vdd vss sg13g2_or2_1
XC6 select_clear_n pd tree_enable_n vdd vss sg13g2_nand2_1
XC7 bypass_clock_n bypass_quiet_n vdd vss mux32_quiet
XC10 reset reset_held_n vdd vss mux32_wait                ; reset held for the wait
XC8 bypass_clear_n reset_held_n bypass_quiet_n vdd vss sg13g2_or2_1

* output gate (AOI22)
XM9  out tree_phase pull_tree vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series
XM10 pull_tree tree_enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series
XM11 out bypass_phase pull_bypass vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series
XM12 pull_bypass bypass_enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series
XM13 pull_up tree_phase vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; two in series, p/n of 2
XM14 pull_up tree_enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; two in series
XM15 out bypass_phase pull_up vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; two in series
XM16 out bypass_enable pull_up vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; two in series
XCW6 out vss cparasitic c=2f

.ends mux32

* quiet_n low once the clock has held either level for the wait
.subckt mux32_quiet clock quiet_n vdd vss
X1 clock_n clock vdd vss sg13g2_inv_1
XW1 clock high_n vdd vss mux32_wait
XW2 clock_n low_n vdd vss mux32_wait
X2 quiet_n high_n low_n vdd vss sg13g2_and2_1
.ends mux32_quiet

* held_n low once the input has been high for the wait, high again at once when it falls
.subckt mux32_wait in held_n vdd vss
X1 in_n in vdd vss sg13g2_inv_1
X2 in_b in_n vdd vss sg13g2_inv_1                       ; keeps the long gate off the clock
XM1 wait_n in_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; recharges the wait node within a ns
XM2 wait_n in_b vss vss sg13_lv_nmos w=0.15u l=10u ng=1  ; long and narrow, a small current sets the wait
XM3 vss wait_n vss vss sg13_lv_nmos w=3.5u l=2u ng=1     ; gate as the wait capacitor
X3 held_n in_n wait_n vdd vss sg13g2_or2_1
.ends mux32_wait

* 4:1 on four taps and an inverter
.subckt mux32_group in0 in1 in2 in3 out s0 s0_n s1 s1_n vdd vss
X1 in0 in1 lower s0 s0_n vdd vss mux32_pair wn=0.4u wp=0.6u  ; small load on the tap inverter
X2 in2 in3 upper s0 s0_n vdd vss mux32_pair wn=0.4u wp=0.6u  ; small load on the tap inverter
X3 lower upper node s1 s1_n vdd vss mux32_pair wn=0.5u wp=0.75u  ; drives the group inverter
XM1 out node vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; drives three tree levels
XM2 out node vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; p/n of 2
.ends mux32_group

* 2:1 transmission gates, in0 passes when s is low
.subckt mux32_pair in0 in1 out s s_n vdd vss wn=0.4u wp=0.6u
XM1 in0 s_n out vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; widths set per level
XM2 in0 s out vdd sg13_lv_pmos w={wp} l=0.13u ng=1  ; p 1.5x n for an even pass resistance
XM3 in1 s out vss sg13_lv_nmos w={wn} l=0.13u ng=1  ; as XM1
XM4 in1 s_n out vdd sg13_lv_pmos w={wp} l=0.13u ng=1  ; as XM2
.ends mux32_pair
