mt_deser first-stage setup and hold, mt_clkdiv and output timing
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_clkdiv.spice
.include ../build/netlist/mt_deser.spice

Vdd vdd 0 {vdd}

* CLK through 50 ohm into its buffer, rest of the phase load as one capacitor
Vclk source 0 PULSE(0 {vdd} 100p 50p 50p 450p 1n)
Rsource source clkin 50
Xbuffer clkin ck vdd 0 mt_clkbuf
Cphase ck 0 440f

* divider, reset released after 2.3 ns
Vreset rstb 0 PWL(0 0 2.3n 0 2.35n {vdd})
Xdivider ck rstb ck2 ck4 wclk ckd vdd 0 mt_clkdiv
Cckd ckd 0 20f
Cck2 ck2 0 20f
Cck4 ck4 0 10f
Cwclk wclk 0 50f

* setup sweep: data toggles every 1.005 ns, 220 ps before the CK rise at first, 5 ps later each cycle
Vsetup setupsource 0 PULSE(0 {vdd} 3.975n 40p 40p 965p 2.01n)
Rsetup setupsource dsetup 300
Xsetup dsetup ck ck4 s0 s1 s2 s3 vdd 0 mt_deser

* hold sweep: data toggles every 0.995 ns, 150 ps after the CK rise at first, 5 ps earlier each cycle
Vhold holdsource 0 PULSE(0 {vdd} 4.35n 40p 40p 955p 1.99n)
Rhold holdsource dhold 300
Xhold dhold ck ck4 h0 h1 h2 h3 vdd 0 mt_deser

* word pattern 11110000 mid-way between CK rises, so every Q toggles each word
Vword wordsource 0 PULSE(0 {vdd} 0.7n 40p 40p 3.96n 8n)
Rword wordsource dword 300
Xword dword ck ck4 q0 q1 q2 q3 vdd 0 mt_deser

* each output drives the logic's input register
Cs0 s0 0 20f
Cs1 s1 0 20f
Cs2 s2 0 20f
Cs3 s3 0 20f
Ch0 h0 0 20f
Ch1 h1 0 20f
Ch2 h2 0 20f
Ch3 h3 0 20f
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f

.control
save v(vdd) v(ck) v(ck4) v(wclk) v(dsetup) v(dhold) v(xsetup.shift0) v(xhold.shift0) v(q0) v(q1) v(q2) v(q3)
tran 5p 56n
let half = v(vdd)[0]/2
let first = 4
let cycles = 50

* capture sweeps: stop at the first cycle with a wrong bit or clock-to-Q 10% over nominal
* the hold sweep starts one cycle later, where the first stage first toggles
let sweep = 0
while sweep lt 2
  if sweep eq 0
    let data = v(dsetup)
    let captureq = v(xsetup.shift0)
  else
    let data = v(dhold)
    let captureq = v(xhold.shift0)
  end
  let j = sweep
  let start = sweep
  let nominal = 1
  let requirement = 0
  while j lt cycles
    let edge = first + j + 1
    let crossing = j + 1
    meas tran tck when v(ck)=$&half rise=$&edge
    meas tran tdata when data=$&half cross=$&crossing
    let delta = tdata - tck
    let probe = tck + 450p
    meas tran captured find captureq at=$&probe
    let expect = ((j % 2) eq sweep)
    let right = ((captured gt half) eq expect)
    let c2q = 0
    if right
      meas tran tq when captureq=$&half cross=1 from=$&tck to=$&probe
      let c2q = tq - tck
    end
    if j eq start
      let nominalrise = c2q
    end
    if j eq start + 1
      let nominalfall = c2q
    end
    if ((j - start) % 2) eq 0
      let nominal = nominalrise
    else
      let nominal = nominalfall
    end
    if (right eq 0) | (c2q gt 1.1*nominal)
      break
    end
    if sweep eq 0
      let requirement = -delta
    else
      let requirement = delta
    end
    let j = j + 1
  end
  if sweep eq 0
    let setup_ps = 1e12*requirement
    let setup_c2q_ps = 1e12*max(nominalrise, nominalfall)
  else
    let hold_ps = 1e12*requirement
    let hold_c2q_ps = 1e12*max(nominalrise, nominalfall)
  end
  let sweep = sweep + 1
end

* divider: CK fall to CK4, both edges
meas tran ck4rise when v(ck4)=$&half rise=3
meas tran ck4fall when v(ck4)=$&half fall=3
let before = ck4rise - 900p
meas tran ckfallr when v(ck)=$&half fall=last from=$&before to=ck4rise
let before = ck4fall - 900p
meas tran ckfallf when v(ck)=$&half fall=last from=$&before to=ck4fall
let ck4_delay_ps = 1e12*max(ck4rise - ckfallr, ck4fall - ckfallf)

* output register: CK4 rise at the deserialiser to Q, four bits, two words
let q_delay = 0
let q_after_wclk = 1
foreach word 6 7
  meas tran tword when v(ck4)=$&half rise=$word
  let window = tword + 900p
  meas tran twclk when v(wclk)=$&half fall=1 from=$&tword to=$&window
  foreach bit 0 1 2 3
    meas tran tbit when v(q$bit)=$&half cross=1 from=$&tword to=$&window
    let q_delay = max(q_delay, tbit - tword)
    let q_after_wclk = min(q_after_wclk, tbit - twclk)
  end
end
let q_delay_ps = 1e12*q_delay
let wclk_to_q_ps = 1e12*q_after_wclk

print setup_ps hold_ps setup_c2q_ps hold_c2q_ps ck4_delay_ps q_delay_ps wclk_to_q_ps
.endc
.end
