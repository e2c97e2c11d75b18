* Whitap charge pump, cascoded current steering with a buffered idle branch
.subckt cp up dn up_acq preset pd band0 band1 ibias vctrl vdd vss

* input mirror
XN_INC ibias vcasn nin vss sg13_lv_nmos w=32u l=1u ng=8      ; wide-swing input, same Vds as the sources
XN_IN nin ibias vss vss sg13_lv_nmos w=14.6u l=1u ng=4       ; band 0, about 1.1x the bias copy into a 16u source
XCW_IB ibias vss cparasitic c=2f

* band legs
* Each leg widens the input diode, so every current in the pump falls with the band code. The corner
* picks the band, so this holds beta close over the corners. Bands 1 to 3 run at 0.95, 0.85 and 0.59
* of band 0. I in the labels below is the current of a 16u device at ibias.
XN_LA nin ibias nla vss sg13_lv_nmos w=1u l=1u ng=1
XN_SA nla band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XN_LB nin ibias nlb vss sg13_lv_nmos w=3u l=1u ng=1
XN_SB nlb band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XN_LC nin ibias nlc vss sg13_lv_nmos w=8u l=1u ng=2
XN_SC0 nlc band0 nlc1 vss sg13_lv_nmos w=16u l=0.13u ng=4      ; band 3 only, two switches in series
XN_SC1 nlc1 band1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* cascode bias
* The bias branches run at I/4, because at I/8 their diodes took 40 ns at ss to settle the
* cascode gates after an ibias step, slower than the line's own bias.
XN_AUX vbpa ibias vss vss sg13_lv_nmos w=4u l=1u ng=1        ; I/4
XP_AUX vbpa vbpa vdd vdd sg13_lv_pmos w=12u l=1u ng=2         ; I/4 diode, breaks the loop vcasn -> vbp -> vcasn at start
XP_CN vcasn vbpa vdd vdd sg13_lv_pmos w=12u l=1u ng=2         ; I/4
XN_CT vcasn vcasn ncb vss sg13_lv_nmos w=8u l=1u ng=2        ; density of the pump cascodes
XN_CB ncb vcasn vss vss sg13_lv_nmos w=2u l=1u ng=1          ; triode, sets source Vds near 0.15 V
XN_CP vcasp ibias vss vss sg13_lv_nmos w=4u l=1u ng=1        ; I/4
XP_CT vcasp vcasp pcb vdd sg13_lv_pmos w=24u l=1u ng=4       ; density of the pump cascodes
XP_CB pcb vcasp vdd vdd sg13_lv_pmos w=6u l=1u ng=1          ; triode, sets source Vds near 0.15 V

* pmos reference
XN_R nr1 ibias vss vss sg13_lv_nmos w=8u l=1u ng=2           ; I/2
XN_RC vbp vcasn nr1 vss sg13_lv_nmos w=16u l=1u ng=4         ; I/2
XP_RC vbp vcasp pr1 vdd sg13_lv_pmos w=48u l=1u ng=8         ; I/2
XP_R pr1 vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=6            ; I/2

* The up mirror is a plain cascoded diode reference. A replica with a slow trim amplifier held the
* currents within 0.12%, but its pole sat inside the DLL loop and rang the lock for 200 ns.

* steering switches
* Each switch moves its channel charge and the charge of its source node when it turns, and how
* that charge splits between vctrl and hold follows the corner, the temperature and the hold
* buffer's offset, so the switches are kept small. The PMOS pair only just turns on at the bottom
* of the window, so it stays wider than the NMOS pair.

* down source
XN_D nd1 ibias vss vss sg13_lv_nmos w=16u l=1u ng=4          ; unit I, L=1u for matching
XN_DC ndn vcasn nd1 vss sg13_lv_nmos w=32u l=1u ng=8         ; wide, stays saturated at vctrl = 0.35 V
XN_SV vctrl dn_on ndn vss sg13_lv_nmos w=1u l=0.13u ng=1     ; steer to vctrl, small channel charge
XN_SD hold dn_off ndn vss sg13_lv_nmos w=1u l=0.13u ng=1     ; steer to hold, same size

* up source
XP_U pu1 vbp vdd vdd sg13_lv_pmos w=47.7u l=1u ng=12         ; unit I less 0.6%, which centres the mismatch over the window
XP_UC nup vcasp pu1 vdd sg13_lv_pmos w=96u l=1u ng=16        ; wide, stays saturated at vctrl = vdd - 0.35 V
XP_SV vctrl up_off nup vdd sg13_lv_pmos w=7.5u l=0.13u ng=2  ; steer to vctrl, width sets the balance
XP_SD hold up_on nup vdd sg13_lv_pmos w=7.5u l=0.13u ng=2    ; steer to hold, same size
XCW_VC vctrl vss cparasitic c=2f

* steering drive
* Each pump's charge runs from its hold switch turning off to its vctrl switch turning off. The up
* switches turn off on rising gates and the down switches on falling gates, so the down side has
* one inverter more, and both of its timing edges then come out of the same kind of front edge as
* the up side's. The last stages are skewed (fast on, slow off) so that each switch pair makes
* before it breaks and the source node never floats.
XG_UN up_t up up_acq vdd vss sg13g2_or2_1
XN_UI up_c up_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP_UI up_c up_t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN_UON up_on up_c vss vss sg13_lv_nmos w=3u l=0.13u ng=1       ; strong fall, weak rise
XP_UON up_on up_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN_UOF up_off up_t vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XP_UOF up_off up_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XG_DN dn_t dn vss vdd vss sg13g2_or2_1                       ; second input tied off, same gate as the up side
XN_DI dn_c dn_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP_DI dn_c dn_t vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XN_DCB dn_cb dn_c vss vss sg13_lv_nmos w=3u l=0.13u ng=1       ; same load on dn_c and dn_t as on the up side
XP_DCB dn_cb dn_c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN_DTB dn_tb dn_t vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XP_DTB dn_tb dn_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XN_DOF dn_off dn_cb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; strong rise, weak fall
XP_DOF dn_off dn_cb vdd vdd sg13_lv_pmos w=1.62u l=0.13u ng=1  ; trims the balance
XN_DON dn_on dn_tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP_DON dn_on dn_tb vdd vdd sg13_lv_pmos w=1.55u l=0.13u ng=1

* hold buffer, nmos pair
XN_BT nt ibias vss vss sg13_lv_nmos w=8u l=1u ng=2           ; I/2
XN_B1 na vctrl nt vss sg13_lv_nmos w=4u l=0.25u ng=1
XN_B2 hold hold nt vss sg13_lv_nmos w=4u l=0.25u ng=1
XP_B3 na na vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XP_B4 hold na vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* hold buffer, pmos pair
XP_BT pt vbpa vdd vdd sg13_lv_pmos w=24u l=1u ng=6           ; I/2
XP_B1 pa vctrl pt vdd sg13_lv_pmos w=12u l=0.25u ng=3
XP_B2 hold hold pt vdd sg13_lv_pmos w=12u l=0.25u ng=3
XN_B3 pa pa vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XN_B4 hold pa vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XC_H hold vss cap_cmim w=10u l=10u                           ; 150 fF soaks up short one-sided pulses

* power down
XG_PD pd_n pd vdd vss sg13g2_inv_1
XN_PD ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP_PD vcasp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; cuts every pmos cascode
XP_PA vbpa pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* preset divider
* pd gates the divider, so the powered-down pump draws nothing with preset asserted.
XG_PR preset_n preset pd_n vdd vss sg13g2_nand2_1
XG_PO preset_on preset_n vdd vss sg13g2_inv_1
XP_PS ptop preset_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3   ; wider than the nmos so the divider centres on vdd/2
XR_T ptop mid vss rppd w=1u l=7u                            ; about 1.9 kohm, settles 5 pF within 50 ns
XR_B mid pbot vss rppd w=1u l=7u
XN_PS pbot preset_on vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XN_PT vctrl preset_on mid vss sg13_lv_nmos w=4u l=0.13u ng=1
XP_PT vctrl preset_n mid vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends cp
