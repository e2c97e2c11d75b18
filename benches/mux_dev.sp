mux32 and obuf development bench, select steps and bypass toggles

.option method=trap
.param start=0.5n

* supplies (Vsup feeds only rx, mux32 and obuf)
Vsup vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* phases 0 to 31 and their tap inverters
Vph0 phase0 0 PULSE(0 {vdd} {start+0*78.125p} 60p 60p 1190p 2.5n)
Vph1 phase1 0 PULSE(0 {vdd} {start+1*78.125p} 60p 60p 1190p 2.5n)
Vph2 phase2 0 PULSE(0 {vdd} {start+2*78.125p} 60p 60p 1190p 2.5n)
Vph3 phase3 0 PULSE(0 {vdd} {start+3*78.125p} 60p 60p 1190p 2.5n)
Vph4 phase4 0 PULSE(0 {vdd} {start+4*78.125p} 60p 60p 1190p 2.5n)
Vph5 phase5 0 PULSE(0 {vdd} {start+5*78.125p} 60p 60p 1190p 2.5n)
Vph6 phase6 0 PULSE(0 {vdd} {start+6*78.125p} 60p 60p 1190p 2.5n)
Vph7 phase7 0 PULSE(0 {vdd} {start+7*78.125p} 60p 60p 1190p 2.5n)
Vph8 phase8 0 PULSE(0 {vdd} {start+8*78.125p} 60p 60p 1190p 2.5n)
Vph9 phase9 0 PULSE(0 {vdd} {start+9*78.125p} 60p 60p 1190p 2.5n)
Vph10 phase10 0 PULSE(0 {vdd} {start+10*78.125p} 60p 60p 1190p 2.5n)
Vph11 phase11 0 PULSE(0 {vdd} {start+11*78.125p} 60p 60p 1190p 2.5n)
Vph12 phase12 0 PULSE(0 {vdd} {start+12*78.125p} 60p 60p 1190p 2.5n)
Vph13 phase13 0 PULSE(0 {vdd} {start+13*78.125p} 60p 60p 1190p 2.5n)
Vph14 phase14 0 PULSE(0 {vdd} {start+14*78.125p} 60p 60p 1190p 2.5n)
Vph15 phase15 0 PULSE(0 {vdd} {start+15*78.125p} 60p 60p 1190p 2.5n)
Vph16 phase16 0 PULSE(0 {vdd} {start+16*78.125p} 60p 60p 1190p 2.5n)
Vph17 phase17 0 PULSE(0 {vdd} {start+17*78.125p} 60p 60p 1190p 2.5n)
Vph18 phase18 0 PULSE(0 {vdd} {start+18*78.125p} 60p 60p 1190p 2.5n)
Vph19 phase19 0 PULSE(0 {vdd} {start+19*78.125p} 60p 60p 1190p 2.5n)
Vph20 phase20 0 PULSE(0 {vdd} {start+20*78.125p} 60p 60p 1190p 2.5n)
Vph21 phase21 0 PULSE(0 {vdd} {start+21*78.125p} 60p 60p 1190p 2.5n)
Vph22 phase22 0 PULSE(0 {vdd} {start+22*78.125p} 60p 60p 1190p 2.5n)
Vph23 phase23 0 PULSE(0 {vdd} {start+23*78.125p} 60p 60p 1190p 2.5n)
Vph24 phase24 0 PULSE(0 {vdd} {start+24*78.125p} 60p 60p 1190p 2.5n)
Vph25 phase25 0 PULSE(0 {vdd} {start+25*78.125p} 60p 60p 1190p 2.5n)
Vph26 phase26 0 PULSE(0 {vdd} {start+26*78.125p} 60p 60p 1190p 2.5n)
Vph27 phase27 0 PULSE(0 {vdd} {start+27*78.125p} 60p 60p 1190p 2.5n)
Vph28 phase28 0 PULSE(0 {vdd} {start+28*78.125p} 60p 60p 1190p 2.5n)
Vph29 phase29 0 PULSE(0 {vdd} {start+29*78.125p} 60p 60p 1190p 2.5n)
Vph30 phase30 0 PULSE(0 {vdd} {start+30*78.125p} 60p 60p 1190p 2.5n)
Vph31 phase31 0 PULSE(0 {vdd} {start+31*78.125p} 60p 60p 1190p 2.5n)
XMP0 tap0 phase0 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN0 tap0 phase0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 tap1 phase1 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 tap1 phase1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 tap2 phase2 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 tap2 phase2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP3 tap3 phase3 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 tap3 phase3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4 tap4 phase4 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN4 tap4 phase4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP5 tap5 phase5 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN5 tap5 phase5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP6 tap6 phase6 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN6 tap6 phase6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP7 tap7 phase7 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN7 tap7 phase7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP8 tap8 phase8 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN8 tap8 phase8 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP9 tap9 phase9 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN9 tap9 phase9 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP10 tap10 phase10 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN10 tap10 phase10 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP11 tap11 phase11 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN11 tap11 phase11 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP12 tap12 phase12 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN12 tap12 phase12 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP13 tap13 phase13 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN13 tap13 phase13 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP14 tap14 phase14 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN14 tap14 phase14 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP15 tap15 phase15 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN15 tap15 phase15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP16 tap16 phase16 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN16 tap16 phase16 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP17 tap17 phase17 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN17 tap17 phase17 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP18 tap18 phase18 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN18 tap18 phase18 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP19 tap19 phase19 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN19 tap19 phase19 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP20 tap20 phase20 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN20 tap20 phase20 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP21 tap21 phase21 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN21 tap21 phase21 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP22 tap22 phase22 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN22 tap22 phase22 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP23 tap23 phase23 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN23 tap23 phase23 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP24 tap24 phase24 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN24 tap24 phase24 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP25 tap25 phase25 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN25 tap25 phase25 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP26 tap26 phase26 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN26 tap26 phase26 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP27 tap27 phase27 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN27 tap27 phase27 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP28 tap28 phase28 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN28 tap28 phase28 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP29 tap29 phase29 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN29 tap29 phase29 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP30 tap30 phase30 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN30 tap30 phase30 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP31 tap31 phase31 vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XMN31 tap31 phase31 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference clock into rx, with the interp input buffer as its other load
Vref reference 0 PULSE(0 {vdd} {start} 60p 60p 1190p 2.5n)
Rref reference clk_ref 200
Xrx clk_ref clk_rx vdd 0 rx
XMLP interp_in clk_rx vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XMLN interp_in clk_rx 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* select walks 12 up to 17 and down to 11, one step each 10 ns, in Gray code (g = b ^ b/2)
Vsel0 sel0 0 PWL(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0)
Vsel1 sel1 0 PWL(0 {vdd} 30n {vdd} 30.1n 0 100n 0 100.1n {vdd})
Vsel2 sel2 0 PWL(0 0 120n 0 120.1n {vdd})
Vsel3 sel3 0 {vdd}
Vsel4 sel4 0 PWL(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0)

* bypass on at 130 ns, off at 145 ns
Vbypass bypass 0 PWL(0 0 130n 0 130.1n {vdd} 145n {vdd} 145.1n 0)

* device under test
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ clk_rx sel0 sel1 sel2 sel3 sel4 bypass 0 mux_out vdd 0 mux32
Xobuf mux_out clk_out vdd 0 obuf
Cload clk_out 0 100f

.control
set num_threads=1
tran 25p 158n

* code 12 window, four periods
let supply = v(vdd)[0]
let half = supply / 2
let low20 = 0.2 * supply
let high80 = 0.8 * supply
meas tran supply_current avg i(Vsup) from=7.5n to=17.5n
meas tran rise_time trig v(clk_out) val=$&low20 rise=1 td=7.5n targ v(clk_out) val=$&high80 rise=1 td=7.5n

* pulse widths at clk_out
let out = v(clk_out)
let n = length(time)
let i = 1
let last = 0
let narrowest = 1
let first_rise = 0
let last_rise = 0
let high_sum = 0
let crossings = 0
while i < n
  let before = out[i-1] - half
  let after = out[i] - half
  if before * after < 0
    let cross = time[i-1] + (time[i] - time[i-1]) * before / (before - after)
    let crossings = crossings + 1
    if last > 5n
      let narrowest = min(narrowest, cross - last)
    end
    if cross > 7.5n & cross < 17.5n
      if after > 0
        if first_rise = 0
          let first_rise = cross
        else
          let high_sum = high_sum + high_width
        end
        let last_rise = cross
      else
        if first_rise > 0
          let high_width = cross - last_rise
        end
      end
    end
    let last = cross
  end
  let i = i + 1
end

let duty_pct = 100 * high_sum / (last_rise - first_rise)
let min_pulse_ps = narrowest * 1e12

* A stalled output must fail the row, so fewer edges than the run should hold read as zero.
if crossings < 80
  let min_pulse_ps = 0
end
let edge_ps = rise_time * 1e12
let power_mw = -supply_current * supply * 1e3
echo "duty_pct = $&duty_pct"
echo "min_pulse_ps = $&min_pulse_ps"
echo "edge_ps = $&edge_ps"
echo "power_mw = $&power_mw"
.endc

.end
