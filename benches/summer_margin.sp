mt_summer: the margin DAC's reach, curve, linearity and step at the lane's conditions
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_bias.spice

.include summer_slice.sp

* supply, bias current, clocks with 50 ps edges; CLK rises at 0.5, 1.5, 2.5, 3.5 ns
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Vclkb clkb 0 PULSE({vdd} 0 0.475n 50p 50p 450p 1n)
Vclkp clkp 0 PULSE(0 {vdd} 0.225n 50p 50p 450p 1n)
Vclkpb clkpb 0 PULSE({vdd} 0 0.225n 50p 50p 450p 1n)

* six slices, every tap at 0 and its data low, run three times with the margin's magnitude (kc), sign (ks),
* window (kw: 1 the first half, 2 the second, 3 the whole) and step (kt: the magnitude steps on from 0 at 3.6 ns,
* as the fourth window opens) taken from the cases below (eighteen slices in one deck took over 7 GB)
.param kc0=0 ks0=0 kw0=3 kt0=0 kc1=0 ks1=0 kw1=3 kt1=0 kc2=0 ks2=0 kw2=3 kt2=0
.param kc3=0 ks3=0 kw3=3 kt3=0 kc4=0 ks4=0 kw4=3 kt4=0 kc5=0 ks5=0 kw5=3 kt5=0
xk0 clk clkb clkp clkpb ck0 ckb0 ckp0 ckpb0 rs0 rp0 rq0 rr0 rt0 rm0 rs1 rp1 rq1 rr1 rt1 rm1 vdd pairclocks
xk2 clk clkb clkp clkpb ck2 ckb2 ckp2 ckpb2 rs2 rp2 rq2 rr2 rt2 rm2 rs3 rp3 rq3 rr3 rt3 rm3 vdd pairclocks
xk4 clk clkb clkp clkpb ck4 ckb4 ckp4 ckpb4 rs4 rp4 rq4 rr4 rt4 rm4 rs5 rp5 rq5 rr5 rt5 rm5 vdd pairclocks
xs0 ck0 ckb0 ckp0 ckpb0 rs0 rp0 rq0 rr0 rt0 rm0 ip0 in0 vdd stepslice mgm={kc0} mgs={ks0} mw={kw0} st={kt0}
xs1 ck0 ckb0 ckp0 ckpb0 rs1 rp1 rq1 rr1 rt1 rm1 ip1 in1 vdd stepslice mgm={kc1} mgs={ks1} mw={kw1} st={kt1}
xs2 ck2 ckb2 ckp2 ckpb2 rs2 rp2 rq2 rr2 rt2 rm2 ip2 in2 vdd stepslice mgm={kc2} mgs={ks2} mw={kw2} st={kt2}
xs3 ck2 ckb2 ckp2 ckpb2 rs3 rp3 rq3 rr3 rt3 rm3 ip3 in3 vdd stepslice mgm={kc3} mgs={ks3} mw={kw3} st={kt3}
xs4 ck4 ckb4 ckp4 ckpb4 rs4 rp4 rq4 rr4 rt4 rm4 ip4 in4 vdd stepslice mgm={kc4} mgs={ks4} mw={kw4} st={kt4}
xs5 ck4 ckb4 ckp4 ckpb4 rs5 rp5 rq5 rr5 rt5 rm5 ip5 in5 vdd stepslice mgm={kc5} mgs={ks5} mw={kw5} st={kt5}

.control
set num_threads=1
* cases 0 to 17, six a run: the whole window at +31, -31, +16, -16 and the curve's +4, +8, +24; magnitude 0
* with sign 0 and 1; the step from 0 to +4; the first half at +-31 and +-16; the second half at +-31 and +-16
compose case_c values 31 31 16 16 4 8 24 0 0 4 31 31 16 16 31 31 16 16
compose case_s values 0 1 0 1 0 0 0 0 1 0 0 1 0 1 0 1 0 1
compose case_w values 3 3 3 3 3 3 3 3 3 3 1 1 1 1 2 2 2 2
compose case_t values 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0
let dm = vector(18)
let de = vector(18)
let cm = vector(18)
let top = vector(18)
let run = 0
while run < 3
  let j = 0
  while j < 6
    let k = 6*run + j
    let value = case_c[k]
    alterparam kc$&j = $&value
    let value = case_s[k]
    alterparam ks$&j = $&value
    let value = case_w[k]
    alterparam kw$&j = $&value
    let value = case_t[k]
    alterparam kt$&j = $&value
    let j = j + 1
  end
  reset
  tran 2p 4.25n 0 10p
  let half = v(vdd)[0]/2
* the fourth window's early instant (CKPB rise) and main instant (CKB rise)
  meas tran te when v(ckpb0)=$&half rise=4
  meas tran tm when v(ckb0)=$&half rise=4
  let j = 0
  while j < 6
    let k = 6*run + j
    let dv = v(ip$&j) - v(in$&j)
    let com = (v(ip$&j) + v(in$&j))/2
    let hi = (v(ip$&j) + v(in$&j) + abs(v(ip$&j) - v(in$&j)))/2
    meas tran a find dv at=tm
    meas tran b find dv at=te
    meas tran c find com at=tm
    meas tran e max hi from=1n to=4.25n
    let dm[k] = a
    let de[k] = b
    let cm[k] = c
    let top[k] = e
    let j = j + 1
  end
  let vdd_now = v(vdd)[0]
  let run = run + 1
end

* the main common mode with the margin on over the whole window at magnitude 0 (cases 7 and 8)
let main_cm_margin_on_v = (cm[7]+cm[8])/2
let margin_zero_sign_mv = 1e3*abs(dm[8]-dm[7])
let zero_main = (dm[7]+dm[8])/2
let zero_early = (de[7]+de[8])/2

* the whole window: reach at 31 from its own slices (+31 against -31, halved), and the weight per code from
* +-16, at both instants
let margin_whole_span_mv = 1e3*(dm[0]-dm[1])/2
let margin_whole_span_early_mv = 1e3*(de[0]-de[1])/2
let margin_whole_lsb_mv = 1e3*(dm[2]-dm[3])/32
let margin_whole_lsb_early_mv = 1e3*(de[2]-de[3])/32
* the curve: output per code from magnitude 0, at 4, 8, 16, 24 and 31
let margin_code4_mv = 1e3*(dm[4]-zero_main)/4
let margin_code8_mv = 1e3*(dm[5]-zero_main)/8
let margin_code16_mv = 1e3*(dm[2]-zero_main)/16
let margin_code24_mv = 1e3*(dm[6]-zero_main)/24
let margin_code31_mv = 1e3*(dm[0]-zero_main)/31
let margin_code4_early_mv = 1e3*(de[4]-zero_early)/4
let margin_code8_early_mv = 1e3*(de[5]-zero_early)/8
let margin_code16_early_mv = 1e3*(de[2]-zero_early)/16
let margin_code24_early_mv = 1e3*(de[6]-zero_early)/24
let margin_code31_early_mv = 1e3*(de[0]-zero_early)/31

* each half: per LSB and span from +-31, and per LSB from +-16; the second half opens after the early instant,
* so its early weight is about zero and has no curve
let margin_first_lsb_mv = 1e3*(dm[10]-dm[11])/62
let margin_first_lsb_early_mv = 1e3*(de[10]-de[11])/62
let margin_second_lsb_mv = 1e3*(dm[14]-dm[15])/62
let margin_second_lsb_early_mv = 1e3*(de[14]-de[15])/62
let margin_first_lsb16_mv = 1e3*(dm[12]-dm[13])/32
let margin_first_lsb16_early_mv = 1e3*(de[12]-de[13])/32
let margin_second_lsb16_mv = 1e3*(dm[16]-dm[17])/32
let margin_first_span_mv = 1e3*(dm[10]-dm[11])/2
let margin_second_span_mv = 1e3*(dm[14]-dm[15])/2
* the halves added, as a model that superposes them takes the whole window
let margin_halves_sum_mv = margin_first_span_mv + margin_second_span_mv

* linearity: the weight per code at 31 over the weight per code from +-16, less one, in percent; the worst of the
* whole window and the first half at both instants and the second half at the main one
let lin = vector(5)
let lin[0] = 100*(margin_whole_span_mv/31/margin_whole_lsb_mv - 1)
let lin[1] = 100*(margin_whole_span_early_mv/31/margin_whole_lsb_early_mv - 1)
let lin[2] = 100*(margin_first_lsb_mv/margin_first_lsb16_mv - 1)
let lin[3] = 100*(margin_first_lsb_early_mv/margin_first_lsb16_early_mv - 1)
let lin[4] = 100*(margin_second_lsb_mv/margin_second_lsb16_mv - 1)
let margin_whole_linearity_pct = lin[0]
let margin_whole_linearity_early_pct = lin[1]
let margin_first_linearity_pct = lin[2]
let margin_first_linearity_early_pct = lin[3]
let margin_second_linearity_pct = lin[4]
let margin_linearity_pct = vecmax(abs(lin))

* the magnitude stepping from 0 to +4 as the fourth window opens, against +4 held: what the DAC's output
* node takes from the integrator as it leaves magnitude 0
let margin_step_error_mv = 1e3*(dm[9]-dm[4])

* headroom of the margin cases: VDD less their highest integrator node after the first window
let margin_int_headroom_mv = 1e3*(vdd_now - vecmax(top))
print main_cm_margin_on_v margin_int_headroom_mv margin_zero_sign_mv margin_step_error_mv
print margin_whole_span_mv margin_whole_span_early_mv margin_whole_lsb_mv margin_whole_lsb_early_mv margin_halves_sum_mv
print margin_code4_mv margin_code8_mv margin_code16_mv margin_code24_mv margin_code31_mv
print margin_code4_early_mv margin_code8_early_mv margin_code16_early_mv margin_code24_early_mv margin_code31_early_mv
print margin_first_lsb_mv margin_first_lsb_early_mv margin_second_lsb_mv margin_second_lsb_early_mv
print margin_first_lsb16_mv margin_first_lsb16_early_mv margin_second_lsb16_mv
print margin_first_span_mv margin_second_span_mv
print margin_whole_linearity_pct margin_whole_linearity_early_pct margin_first_linearity_pct
print margin_first_linearity_early_pct margin_second_linearity_pct margin_linearity_pct
.endc
.end
