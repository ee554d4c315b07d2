mt_strongarm offset: raw at code 16, then trimmed, one mismatch sample a run
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_srlatch.spice
.param vcm=1.4

* supply and clock, 50 ohm source with 50 ps edges
Vdd vdd 0 {vdd}
Vck ckg 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck ckg ck 50

* inputs as the integrator presents them: 200 fF MIM and 50 fF of wiring a side
Vip sp 0 dc {vcm}
Vin sn 0 dc {vcm}
Rip sp inp 2k
Rin sn inn 2k
XCip inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCin inn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cwip inp 0 50f
Cwin inn 0 50f

* trim code, static levels
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

Xsampler inp inn ck outp outn t0 t1 t2 t3 t4 vdd 0 mt_strongarm

* loads: SR latch, two tap switch gates and 10 fF of wiring per output
Xlatch outp outn q qb vdd 0 mt_srlatch
XMtp1 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtp2 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtn1 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMtn2 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
Cwp outp 0 10f
Cwn outn 0 10f
Cwq q 0 8f
Cwqb qb 0 8f

.control
let supply = @vdd[dc]
let common = 1.4

* Jobs: 0 reads the raw offset at code 16, 1 to 5 pick the code bit by bit from single decisions at zero input,
* 6 and 7 read the offset at that code and the next one up.
* The code is set with alter on the trim sources rather than alterparam, so no reset re-evaluates the models between steps.
let offsets = vector(2)
let codes = vector(2)
let job = 0
let code = 0
let trial = 16
let step = 16
let bit = 0
let level = 0
let decision = 0
let low = 0
let high = 0
let mid = 0
let best = 0
let chosen = 0

while job < 8
  if job >= 1
    let trial = code + step
  end
  if job >= 6
    let trial = code + job - 6
  end
  if trial > 31
    let trial = 31
  end

  let bit = 0
  while bit < 5
    let level = supply*(floor(trial/(2^bit)) - 2*floor(trial/(2^(bit+1))))
    if bit = 0
      alter vt0 dc = level
    end
    if bit = 1
      alter vt1 dc = level
    end
    if bit = 2
      alter vt2 dc = level
    end
    if bit = 3
      alter vt3 dc = level
    end
    if bit = 4
      alter vt4 dc = level
    end
    let bit = bit + 1
  end

  if job >= 1 and job <= 5
    alter vip dc = common
    alter vin dc = common
    tran 2p 1.9n
    let differential = v(outp) - v(outn)
    let decision = differential[length(differential) - 1]
    if decision < 0
      let code = trial
    end
    let step = step/2
  else
    let low = -0.1024
    let high = 0.1024
    while high - low > 0.0003
      let mid = (low + high)/2
      alter vip dc = common + mid/2
      alter vin dc = common - mid/2
      tran 2p 1.9n
      let differential = v(outp) - v(outn)
      let decision = differential[length(differential) - 1]
      if decision > 0
        let high = mid
      else
        let low = mid
      end
    end
    let mid = 1000*(low + high)/2
    if job = 0
      echo "offset_raw_mv = $&mid"
    else
      let offsets[job - 6] = mid
      let codes[job - 6] = trial
    end
  end
  let job = job + 1
end

let best = abs(offsets[0])
let chosen = codes[0]
if abs(offsets[1]) < best
  let best = abs(offsets[1])
  let chosen = codes[1]
end
echo "trim_code = $&chosen"
echo "offset_trimmed_mv = $&best"
.endc
.end
