Whitap line: delay range and band overlap of the matrix line

.include circuits/matrix.spice

.csparam vsup={vdd}
.csparam vtop={vdd-0.35}

* supply and controls
VDD vdd 0 {vdd}
VCTRL vctrl 0 0.6
VB0 band0 0 0
VB1 band1 0 0
VPD pd 0 0

* clock, one rising edge
* A resistor feeds the clock because a kit inverter pair in front of interp stops the
* operating point from converging.
VCK ck 0 PULSE(0 {vdd} 0.2n 60p 60p 1u 2u)
RCK ck clk 200

* line
XIN clk iclk0 iclk1 iclk2 iclk3 sense_a sense_m sense_b vss vss vss vss vcn vcp band0 band1 vdd vss interp
XLAP vdd sense_a vdd vdd sg13_lv_pmos w=2u l=0.13u   ; one comparator input on each sense output
XLAN vss sense_a vss vss sg13_lv_nmos w=2u l=0.13u
XLMP vdd sense_m vdd vdd sg13_lv_pmos w=2u l=0.13u
XLMN vss sense_m vss vss sg13_lv_nmos w=2u l=0.13u
XLBP vdd sense_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XLBN vss sense_b vss vss sg13_lv_nmos w=2u l=0.13u
XM iclk0 iclk1 iclk2 iclk3 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mt11 mt12 mt13 mt14 mt15
+ mt16 mt17 mt18 mt19 mt20 mt21 mt22 mt23 mt24 mt25 mt26 mt27 mt28 mt29 mt30 mt31
+ p0a p32a p0 p4 p14 p17 p32 pm8 p0m vcn vcp band0 band1 vdd vss matrix
VSS vss 0 0

* bias and pump input
XB vctrl vcn vcp ibias pd vdd vss bias
VIB ibias icp 0
XMD icp icp vss vss sg13_lv_nmos w=4u l=1u
XCWN vcn vss cparasitic c=40f
XCWP vcp vss cparasitic c=40f

* PFD clocks and other phase users
XFA qa qna p0a vss vdd vdd vss sg13g2_dfrbp_1
XFB qb qnb p32a vss vdd vdd vss sg13g2_dfrbp_1
XL0 p0 vss cparasitic c=8f
XL4 p4 vss cparasitic c=8f
XL14 p14 vss cparasitic c=8f
XL17 p17 vss cparasitic c=8f
XL32 p32 vss cparasitic c=8f
XM0 p0m vss cparasitic c=2f
XLM8 pm8 vss cparasitic c=4f

* mux leaves
XT0 mt0 vss cparasitic c=4f
XT1 mt1 vss cparasitic c=4f
XT2 mt2 vss cparasitic c=4f
XT3 mt3 vss cparasitic c=4f
XT4 mt4 vss cparasitic c=4f
XT5 mt5 vss cparasitic c=4f
XT6 mt6 vss cparasitic c=4f
XT7 mt7 vss cparasitic c=4f
XT8 mt8 vss cparasitic c=4f
XT9 mt9 vss cparasitic c=4f
XT10 mt10 vss cparasitic c=4f
XT11 mt11 vss cparasitic c=4f
XT12 mt12 vss cparasitic c=4f
XT13 mt13 vss cparasitic c=4f
XT14 mt14 vss cparasitic c=4f
XT15 mt15 vss cparasitic c=4f
XT16 mt16 vss cparasitic c=4f
XT17 mt17 vss cparasitic c=4f
XT18 mt18 vss cparasitic c=4f
XT19 mt19 vss cparasitic c=4f
XT20 mt20 vss cparasitic c=4f
XT21 mt21 vss cparasitic c=4f
XT22 mt22 vss cparasitic c=4f
XT23 mt23 vss cparasitic c=4f
XT24 mt24 vss cparasitic c=4f
XT25 mt25 vss cparasitic c=4f
XT26 mt26 vss cparasitic c=4f
XT27 mt27 vss cparasitic c=4f
XT28 mt28 vss cparasitic c=4f
XT29 mt29 vss cparasitic c=4f
XT30 mt30 vss cparasitic c=4f
XT31 mt31 vss cparasitic c=4f

.option method=trap klu

.control
set num_threads=1
save p0 p32 i(VIB)

* window ends, bottom and top
* The delay gain over the window is the model bench's, so only the two ends that set the
* range and the overlap are run here.
setplot const
let vhalf = vsup/2
let vpoint = vector(2)*(vtop - 0.35) + 0.35
let delay = vector(8)*0
let current = vector(2)*0

* Each point starts from its own operating point and sends one rising edge down the
* line, so vcn and vcp are settled and the edges pair without counting. A point runs
* again with a longer stop when phase 32 has not risen, three times at most.
let guess = 3n
let found = 0
let band = 0
while band < 4
  alter VB0 dc = 0
  alter VB1 dc = 0
  if band = 1 | band = 3
    alter VB0 dc = vsup
  end
  if band > 1
    alter VB1 dc = vsup
  end
  let point = 1
  while point >= 0
    alter VCTRL dc = vpoint[point]
    let tries = 0
    let found = 0
    while tries < 3 & found = 0
      let stop = 1.5n + 1.5*guess
      let step = 50p
      if guess/50 > step
        let step = guess/50
      end
      tran $&step $&stop
      let last = length(time) - 1
      if v(p32)[last] > const.vhalf & v(p0)[last] > const.vhalf
        meas tran rise0 when v(p0)=$&const.vhalf rise=1
        meas tran rise32 when v(p32)=$&const.vhalf rise=1
        let const.delay[2*const.band + const.point] = rise32 - rise0
        let const.current[const.point] = i(VIB)[0]
        let const.found[0] = 1
      end
      destroy
      setplot const
      if found = 0
        let guess = 2*guess
      end
      let tries = tries + 1
    end
    if found = 0
      echo "line error: phase 32 never rose in band $&band at point $&point"
    end
    let guess = delay[2*band + point]*2.2
    let point = point - 1
  end
  let guess = delay[2*band + 1]*1.6
  let band = band + 1
end

* figures, only when every point was measured
if vecmin(delay) > 0
  let freq = 1e-6/delay

  let f_low_mhz = freq[6]
  let f_high_mhz = freq[1]
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"

  * overlap of adjacent bands
  let overlap_pct = 1e3
  let band = 0
  while band < 3
    let fast_low = freq[2*band]
    let fast_high = freq[2*band + 1]
    let slow_low = freq[2*band + 2]
    let slow_high = freq[2*band + 3]
    let top = fast_high
    if slow_high < top
      let top = slow_high
    end
    let bottom = fast_low
    if slow_low > bottom
      let bottom = slow_low
    end
    let span = fast_high - fast_low
    if slow_high - slow_low < span
      let span = slow_high - slow_low
    end
    let share = 100*(top - bottom)/span
    if share < overlap_pct
      let overlap_pct = share
    end
    let band = band + 1
  end
  echo "overlap_pct = $&overlap_pct"

  * delays at the window ends
  let point = 0
  while point < 2
    let value = vpoint[point]
    let icp = current[point]*1e6
    echo vctrl_p{$&point}_v = $&value
    echo ibias_p{$&point}_ua = $&icp
    let point = point + 1
  end
  let band = 0
  while band < 4
    let point = 0
    while point < 2
      let value = delay[2*band + point]*1e12
      echo d_b{$&band}_p{$&point}_ps = $&value
      let point = point + 1
    end
    let band = band + 1
  end
else
  echo "line error: a point has no delay, no figures printed"
end
.endc

.end
